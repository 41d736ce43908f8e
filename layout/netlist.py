import re
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

import kit

SCALES = {"t": 12, "g": 9, "meg": 6, "k": 3, "": 0, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
PARAMETERS = {"w", "l", "ng", "m"}
# PASSIVES: model, PCell, terminals and parameters
PASSIVES = {
    "rppd": ("rppd", ("plus", "minus", "bulk"), {"w", "l", "b"}),
    "cap_cmim": ("cmim", ("top", "bottom"), {"w", "l"}),
}


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width_nm: int
    length_nm: int
    fingers: int
    multiplier: int
    where: str

    @property
    def pcell(self):
        return kit.MOS[self.model]["pcell"]

    @property
    def cell_name(self):
        return kit.mos_cell_name(self.pcell, self.width_nm, self.length_nm, self.fingers)

    @property
    def terminals(self):
        return {"d": self.drain, "g": self.gate, "s": self.source, "b": self.bulk}


@dataclass(frozen=True)
class Passive:
    """An rppd (b bends, l a segment) or a cap_cmim (top plate first)."""

    name: str
    nets: tuple
    model: str
    width_nm: int
    length_nm: int
    bends: int
    where: str

    @property
    def pcell(self):
        return PASSIVES[self.model][0]

    @property
    def cell_name(self):
        name = kit.tile_cell_name(self.pcell, self.width_nm, self.length_nm)
        return f"{name}_b{self.bends}" if self.model == "rppd" else name

    @property
    def terminals(self):
        return dict(zip(PASSIVES[self.model][1], self.nets))


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    passives: list = field(default_factory=list)

    def device(self, name):
        for device in self.devices + self.passives:
            if device.name.lower() == name.lower():
                return device
        raise NetlistError(f"{self.name} has no device {name}")


def nanometres(text, where, line):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: {text!r} is not a size: {line}")
    try:
        value = Decimal(match.group(1)).scaleb(SCALES[(match.group(2) or "").lower()] + 9)
    except InvalidOperation:
        raise NetlistError(f"{where}: {text!r} is not a size: {line}") from None
    if value != value.to_integral_value() or value % kit.GRID_NM:
        raise NetlistError(f"{where}: {text} is off the {kit.GRID_NM} nm grid: {line}")
    return int(value)


def whole_number(text, where, line):
    if not re.fullmatch(r"[1-9]\d*", text):
        raise NetlistError(f"{where}: {text!r} is not a whole count: {line}")
    return int(text)


def parameters(words, allowed, where, line):
    """The key=value words of a line by lower-case key; w and l must be among them."""
    values = {}
    for word in words:
        key, _, value = word.partition("=")
        key = key.lower()
        if key not in allowed or not value or key in values:
            raise NetlistError(f"{where}: unexpected parameter {word!r}: {line}")
        values[key] = value
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"{where}: no {key}= given: {line}")
    return values


def parse_device(line, where="line"):
    """One MOS line, such as XM1 D G S B sg13_hv_nmos w=1u l=0.45u ng=1."""
    words = line.split()
    positional = [word for word in words if "=" not in word]
    named = [word for word in words if "=" in word]
    if not words or words[0][0] not in "xX" or len(positional) != 6 or words[: len(positional)] != positional:
        raise NetlistError(f"{where}: not a device line of the form X D G S B MODEL w= l= [ng=] [m=]: {line}")
    name, drain, gate, source, bulk, model = positional
    if model.lower() not in kit.MOS:
        raise NetlistError(f"{where}: unknown device {model}: {line}")
    values = parameters(named, PARAMETERS, where, line)
    width = nanometres(values["w"], where, line)
    length = nanometres(values["l"], where, line)
    fingers = whole_number(values.get("ng", "1"), where, line)
    multiplier = whole_number(values.get("m", "1"), where, line)
    if length < kit.MOS[model.lower()]["min_length_nm"]:
        raise NetlistError(f"{where}: l={values['l']} is under the kit's least length: {line}")
    # The kit's least finger is 0.3 um; under it the PCells draw some fingers without contacts.
    if width % fingers or width // fingers < kit.MIN_FINGER_NM:
        raise NetlistError(f"{where}: each of {fingers} fingers must be whole nm and at least 0.3 um: {line}")
    return Device(name, drain, gate, source, bulk, model.lower(), width, length, fingers, multiplier, where)


def parse_passive(line, where="line"):
    """One rppd or cap_cmim line, such as XR A B VSS rppd w=0.5u l=20u b=2."""
    words = line.split()
    positional = [word for word in words if "=" not in word]
    model = positional[-1].lower() if positional else ""
    if model not in PASSIVES or words[: len(positional)] != positional:
        raise NetlistError(f"{where}: not a passive line of the form X NETS MODEL w= l= [b=]: {line}")
    _, terminals, allowed = PASSIVES[model]
    if len(positional) != len(terminals) + 2:
        raise NetlistError(f"{where}: {model} takes {len(terminals)} nets: {line}")
    values = parameters(words[len(positional):], allowed, where, line)
    bends = 0
    if "b" in values:
        if not re.fullmatch(r"\d+", values["b"]):
            raise NetlistError(f"{where}: {values['b']!r} is not a count of bends: {line}")
        bends = int(values["b"])
    return Passive(positional[0], tuple(positional[1:-1]), model, nanometres(values["w"], where, line),
                   nanometres(values["l"], where, line), bends, where)


def logical_lines(path):
    """(line number, text) with continuation lines joined and comments dropped."""
    joined = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = raw.split(";")[0].split("$ ")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:].strip())
        else:
            joined.append((number, text))
    return joined


def read_subcircuits(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} is missing")
    found, current = [], None
    for number, text in logical_lines(path):
        where = f"{path.name}:{number}"
        word = text.split()[0].lower()
        if word == ".subckt":
            if current:
                raise NetlistError(f"{where}: .subckt inside {current.name}: {text}")
            parts = text.split()
            if len(parts) < 2:
                raise NetlistError(f"{where}: .subckt with no name: {text}")
            current = Subcircuit(parts[1], [part for part in parts[2:] if "=" not in part])
        elif word == ".ends":
            if not current:
                raise NetlistError(f"{where}: .ends with no .subckt: {text}")
            found.append(current)
            current = None
        elif word.startswith("."):
            continue
        else:
            if not current:
                raise NetlistError(f"{where}: device outside a .subckt: {text}")
            words = text.split()
            positional = [part for part in words if "=" not in part]
            if words[0][0] in "xX" and len(positional) == len(words) >= 2 and words[-1].lower() not in kit.MOS:
                current.instances.append((words[0], words[1:-1], words[-1]))
            elif len(positional) >= 2 and positional[-1].lower() in PASSIVES:
                current.passives.append(parse_passive(text, where))
            else:
                current.devices.append(parse_device(text, where))
    if current:
        raise NetlistError(f"{path.name}: {current.name} has no .ends")
    return found


def read_subcircuit(path, name=None):
    subcircuits = read_subcircuits(path)
    name = name or Path(path).stem
    for subcircuit in subcircuits:
        if subcircuit.name == name:
            return subcircuit
    raise NetlistError(f"{path} has no .subckt {name}")
