"""Wiring capacitance that an extracted netlist puts on its nets."""
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
NODE_COUNTS = {"b": 2, "c": 2, "d": 2, "f": 2, "h": 2, "i": 2, "l": 2, "r": 2, "v": 2, "w": 2,
               "j": 3, "q": 3, "z": 3, "e": 4, "g": 4, "m": 4, "s": 4}


class WiringError(ValueError):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    words: list
    line: int


# READING
def cards(path):
    """(line number, words) of each card, with continuations joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"netlist {path} is missing")
    found = []
    for number, text in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = re.split(r"\s[$;]", " " + text, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and found:
            found[-1][1].extend(text[1:].split())
        else:
            found.append((number, text.split()))
    return found


def nodes_of(words):
    letter = words[0][0].lower()
    if letter == "x":
        # A subcircuit call ends with its subcircuit's name, then its parameters.
        return [word for word in words[1:] if "=" not in word][:-1]
    return words[1:1 + NODE_COUNTS.get(letter, 0)]


def elements(path):
    found, subcircuits = [], 0
    for number, words in cards(path):
        if words[0].startswith("."):
            subcircuits += words[0].lower() == ".subckt"
            continue
        found.append(Element(words[0], nodes_of(words), words, number))
    # Node names are local to each subcircuit, so the sums of several would mix unrelated nodes.
    if subcircuits > 1:
        raise WiringError(f"{path} defines {subcircuits} subcircuits; give the flat netlist of one cell")
    return found


def farads(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(text)
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def capacitors(path, found):
    """(nodes, farads) of each C element."""
    wires = []
    for element in found:
        if element.name[0].lower() != "c":
            continue
        where = f"{path}:{element.line}"
        if len(element.words) != 4:
            raise WiringError(f"{where}: {element.name} has {len(element.words)} fields, not name, two nodes and a value")
        try:
            wires.append((element.nodes, farads(element.words[3])))
        except ValueError:
            raise WiringError(f"{where}: the value {element.words[3]!r} of {element.name} is no capacitance") from None
    return wires


# NETS
def on_net(node, net):
    """A node is the net itself or one of its pieces, named net__piece. The last double underscore splits a
    piece off, so that a net named RAMP_ keeps RAMP___label0xt1 away from RAMP."""
    node = node.lower()
    name, mark, piece = node.rpartition("__")
    return node == net or bool(mark and piece and name == net)


def wiring(path, nets):
    """{net: farads} of the C elements that have exactly one terminal on each net."""
    found = elements(path)
    wires = capacitors(path, found)
    totals = {}
    for net in nets:
        key = net.lower()
        if not any(on_net(node, key) for element in found for node in element.nodes):
            raise WiringError(f"{path}: no element touches the net {net}")
        totals[net] = sum(value for nodes, value in wires if sum(on_net(node, key) for node in nodes) == 1)
    return totals


# COMMAND
def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m kohtrim.wiring",
                                     description="wiring capacitance on nets of a netlist extracted by Magic")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("nets", nargs="+", metavar="net")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    try:
        totals = wiring(options.netlist, options.nets)
    except WiringError as error:
        print(f"kohtrim.wiring: {error}", file=sys.stderr)
        return 1
    for net, value in totals.items():
        print(f"{net} = {value * 1e15:.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
