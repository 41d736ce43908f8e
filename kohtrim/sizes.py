import tomllib
from pathlib import Path

from .equations import snap

FIELDS = {"w": float, "l": float, "ng": int, "stack": int, "bends": int, "held": str}
LENGTHS = ("w", "l")


class SizesError(ValueError):
    pass


def check(sizes, where="sizes"):
    """Every group of every cell has a width and a length on the grid, and only known fields."""
    if not isinstance(sizes, dict) or not sizes:
        raise SizesError(f"{where}: no cells")
    for cell, groups in sizes.items():
        if not isinstance(groups, dict) or not groups:
            raise SizesError(f"{where}: {cell} has no groups")
        for name, group in groups.items():
            key = f"{cell}.{name}"
            if not isinstance(group, dict):
                raise SizesError(f"{where}: {key} is not a table")
            for field, value in group.items():
                if field not in FIELDS:
                    raise SizesError(f"{where}: {key} has an unknown field {field!r}")
                wanted = FIELDS[field]
                if wanted is float and (isinstance(value, bool) or not isinstance(value, (int, float))):
                    raise SizesError(f"{where}: {key}.{field} must be a number")
                if wanted is int and (isinstance(value, bool) or not isinstance(value, int) or value < 0):
                    raise SizesError(f"{where}: {key}.{field} must be a whole number")
                if wanted is str and not isinstance(value, str):
                    raise SizesError(f"{where}: {key}.{field} must be a string")
            for field in LENGTHS:
                if field not in group:
                    raise SizesError(f"{where}: {key} has no {field}")
                if group[field] <= 0 or snap(group[field]) != round(group[field], 6):
                    raise SizesError(f"{where}: {key}.{field} = {group[field]} is not a positive size on the 5 nm grid")
            for field in ("ng", "stack"):
                if group.get(field, 1) < 1:
                    raise SizesError(f"{where}: {key}.{field} must be 1 or more")
    return sizes


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"sizes file {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizesError(f"{path}: not readable TOML: {error}") from None
    return check(data, str(path))


def value_text(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, float):
        return repr(round(value, 6))
    return str(value)


def text(sizes, header):
    check(sizes)
    lines = [f"# {line}" if line else "#" for line in header]
    for cell, groups in sizes.items():
        for name, group in groups.items():
            lines += ["", f"[{cell}.{name}]"]
            lines += [f"{field} = {value_text(group[field])}" for field in FIELDS if field in group]
    return "\n".join(lines) + "\n"
