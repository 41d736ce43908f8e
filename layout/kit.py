from decimal import Decimal

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
GRID_NM = 5

# MOS PCELLS
MOS = {
    "sg13_hv_nmos": {"pcell": "nmosHV", "min_length_nm": 450},
    "sg13_hv_pmos": {"pcell": "pmosHV", "min_length_nm": 400},
}
MIN_FINGER_NM = 300

# TAP TILES
# A tile's length along the ring holds three contacts and leaves 0.11 um at each end, so the
# contacts of two abutting tiles stay 0.22 um apart (Cnt.b). ntap1 is 1 um thick for NBL.a;
# ptap1 is 0.78 um thick, the kit's least.
TILE_LENGTH_NM = 1060
TAP_THICKNESS_NM = {"ptap1": 780, "ntap1": 1000}


def micron_word(nm):
    """0.45 um as 0p45u, 4 um as 4u: a size in a cell name."""
    return format(Decimal(nm) / 1000, "f").replace(".", "p") + "u"


def micron_value(nm):
    """A PCell parameter string such as 0.45u."""
    return micron_word(nm).replace("p", ".")


def mos_cell_name(pcell, width_nm, length_nm, fingers):
    return f"{pcell}_w{micron_word(width_nm)}_l{micron_word(length_nm)}_ng{fingers}"


def tile_cell_name(pcell, width_nm, length_nm):
    return f"{pcell}_w{micron_word(width_nm)}_l{micron_word(length_nm)}"


def tap_tiles():
    """(cell name, PCell, width nm, length nm) of every tap tile: one lying along x, one along y."""
    tiles = []
    for pcell, thickness in TAP_THICKNESS_NM.items():
        for width, length in ((TILE_LENGTH_NM, thickness), (thickness, TILE_LENGTH_NM)):
            tiles.append((tile_cell_name(pcell, width, length), pcell, width, length))
    return tiles
