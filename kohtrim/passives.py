import math
from dataclasses import dataclass

from .cells import micron
from .spice import Run, SimulationError

FREQUENCY = 1e6


def deck(kit, corner_lines, resistors, tile):
    """Each resistor geometry at 1 V and one capacitor tile at 1 MHz, alone."""
    lines = ["passive devices alone", *corner_lines]
    for index, size in enumerate(resistors):
        lines += [f"XR{index} A{index} 0 0 {kit.resistor} w={micron(size['w'])} l={micron(size['l'])} b={int(size['bends'])}",
                  f"VR{index} A{index} 0 1"]
    lines += [f"XC1 C 0 {kit.capacitor} w={micron(tile['w'])} l={micron(tile['l'])}", "VC C 0 dc 0 ac 1",
              ".control", "op", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    lines += [f"let r{index} = op1.i(vr{index})" for index in range(len(resistors))]
    lines += [f"write out.raw i(vc) {' '.join(f'r{index}' for index in range(len(resistors)))}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Passives:
    resistances: list
    tile_farad: float


def run(kit, key, corner_lines, resistors, tile):
    return Run(key, deck(kit, corner_lines, resistors, tile))


def read(result, count):
    """Resistances at 1 V and the tile capacitance from the current at 1 MHz."""
    resistances = []
    for index in range(count):
        current = result.value(f"i(r{index})")
        if abs(current.real) <= 0:
            raise SimulationError(f"run {result.key}: no current through resistor {index}")
        resistances.append(1 / abs(current.real))
    tile = abs(result.value("i(vc)").imag) / (2 * math.pi * FREQUENCY)
    return Passives(resistances, tile)
