import draw
from netlist import read_subcircuit

CELL = "cap_array"
COLUMNS = 5
ROWS = 5
TOP, BOTTOM = "RAMP", "VSS"

# At 1.2 um between MIM edges the PCell's Metal5 plates just meet, and the TopMetal1 plates stay
# 1.775 um apart, clear of TM1.b (1.64 um). Mim.b asks for 0.6 um.
MIM_SPACE = 1.2
STRAP_WIDTH = 2.0
TAB_LENGTH = 2.0


def tiles(circuit):
    """The netlist's cap_cmim tiles in array order, row by row from the lower left."""
    if circuit.devices or circuit.instances:
        raise SystemExit(f"{CELL}: the netlist holds more than cap_cmim tiles")
    found = []
    for passive in circuit.passives:
        if passive.model != "cap_cmim":
            raise SystemExit(f"{CELL}: {passive.name} is a {passive.model}, not a cap_cmim tile")
        if passive.terminals != {"top": TOP, "bottom": BOTTOM}:
            raise SystemExit(f"{CELL}: {passive.name} must have its top plate on {TOP} and its bottom plate on {BOTTOM}")
        found.append(passive)
    if len({passive.name.lower() for passive in found}) != len(found):
        raise SystemExit(f"{CELL}: a tile name repeats")
    if len({passive.cell_name for passive in found}) > 1:
        raise SystemExit(f"{CELL}: the tiles differ in size")
    if len(found) != COLUMNS * ROWS:
        raise SystemExit(f"{CELL}: the netlist has {len(found)} tiles and the array {COLUMNS * ROWS} places")
    return found


def main():
    options = draw.arguments(CELL)
    circuit = read_subcircuit(options.netlist, CELL)
    cell = draw.Cell(CELL, options.library)
    listed = tiles(circuit)
    differ = set(circuit.ports) ^ {TOP, BOTTOM}
    if differ:
        raise SystemExit(f"{CELL}: the ports differ from {TOP} and {BOTTOM} in {sorted(differ)}")

    # TILES
    if listed[0].cell_name not in cell.library:
        raise SystemExit(f"{listed[0].cell_name} is not in the device library; rerun layout/devices.py")
    tile = cell.library[listed[0].cell_name]
    mim = draw.union(*draw.shapes(tile, "MIM"))
    pitch_x = draw.snap(mim[2] - mim[0] + MIM_SPACE)
    pitch_y = draw.snap(mim[3] - mim[1] + MIM_SPACE)
    placed = {}
    for index, passive in enumerate(listed):
        column, row = index % COLUMNS, index // COLUMNS
        placed[column, row] = cell.place(passive.cell_name, (column * pitch_x, row * pitch_y), device=passive)
    if sorted(item.device.name for item in placed.values()) != sorted(passive.name for passive in listed):
        raise SystemExit(f"{CELL}: the placed tiles differ from the netlist's")

    # BOTTOM PLATES
    sheet = draw.union(*[placed[key].to_cell(box) for key in placed for box in draw.shapes(tile, "Metal5")])
    cell.box("Metal5", sheet)

    # TOP PLATES
    # Every tile is strapped to each of its neighbours, so a tile at the edge only has fewer straps.
    plates = {key: placed[key].to_cell(draw.union(*draw.shapes(tile, "TopMetal1"))) for key in placed}
    half = STRAP_WIDTH / 2
    for (column, row), plate in plates.items():
        x, y = draw.centre(plate)
        if (column + 1, row) in plates:
            x_next, _ = draw.centre(plates[column + 1, row])
            cell.box("TopMetal1", draw.rect(x, y - half, x_next, y + half))
        if (column, row + 1) in plates:
            _, y_next = draw.centre(plates[column, row + 1])
            cell.box("TopMetal1", draw.rect(x - half, y, x + half, y_next))

    # PORTS
    x, y = draw.centre(plates[COLUMNS // 2, ROWS - 1])
    cell.box("TopMetal1", draw.rect(x - half, y, x + half, sheet[3] + TAB_LENGTH))
    cell.label(TOP, draw.rect(x - half, sheet[3], x + half, sheet[3] + TAB_LENGTH), "TopMetal1")
    x, _ = draw.centre(sheet)
    tab = cell.box("Metal5", draw.rect(x - half, sheet[1] - TAB_LENGTH, x + half, sheet[1]))
    cell.label(BOTTOM, tab, "Metal5")

    print(f"wrote {cell.write(options.output)}")


if __name__ == "__main__":
    main()
