from pathlib import Path


class RawError(ValueError):
    pass


def read_raw(path):
    """Plots of an ASCII ngspice raw file: a list of (plot name, {vector: [values]}), in file order."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"raw file {path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    plots, index = [], 0
    while index < len(lines):
        if not lines[index].strip():
            index += 1
            continue
        plot, index = read_plot(lines, index, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path} holds no plot")
    return plots


def read_plot(lines, index, path):
    header = {}
    while index < len(lines) and not lines[index].startswith("Variables:"):
        name, colon, value = lines[index].partition(":")
        if not colon:
            raise RawError(f"{path}:{index + 1}: not a header line: {lines[index]!r}")
        header[name.strip()] = value.strip()
        index += 1
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise RawError(f"{path}: the plot header has no '{key}'")
    flags = header["Flags"].split()
    if not flags or flags[0] not in ("real", "complex"):
        raise RawError(f"{path}: the plot flags {header['Flags']!r} are neither real nor complex")
    parse = parse_complex if flags[0] == "complex" else float
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except ValueError:
        raise RawError(f"{path}: garbled variable or point count") from None
    if count < 1 or points < 1:
        raise RawError(f"{path}: the plot {header['Plotname']!r} is empty")

    names = []
    index += 1
    for number in range(count):
        if index >= len(lines):
            raise RawError(f"{path}: the variable list ends early")
        words = lines[index].split()
        if len(words) < 3 or words[0] != str(number):
            raise RawError(f"{path}:{index + 1}: garbled variable line {lines[index]!r}")
        names.append(words[1])
        index += 1
    if index >= len(lines) or lines[index].strip() != "Values:":
        raise RawError(f"{path}: no 'Values:' after the variables")
    index += 1

    columns = [[] for _ in names]
    for point in range(points):
        for number in range(count):
            while number == 0 and index < len(lines) and not lines[index].strip():
                index += 1
            if index >= len(lines):
                raise RawError(f"{path}: the values end at point {point} of {points}")
            words = lines[index].split()
            if number == 0:
                if len(words) != 2 or words[0] != str(point):
                    raise RawError(f"{path}:{index + 1}: expected point {point}, read {lines[index]!r}")
                text = words[1]
            else:
                if len(words) != 1:
                    raise RawError(f"{path}:{index + 1}: garbled value {lines[index]!r}")
                text = words[0]
            try:
                value = parse(text)
            except ValueError:
                raise RawError(f"{path}:{index + 1}: {text!r} is not a number") from None
            if value != value:
                raise RawError(f"{path}:{index + 1}: {names[number]} is not a number (nan)")
            columns[number].append(value)
            index += 1
    return (header["Plotname"], dict(zip(names, columns))), index


def parse_complex(text):
    real, comma, imaginary = text.partition(",")
    if not comma:
        raise ValueError(text)
    return complex(float(real), float(imaginary))
