import pytest

from kohtrim import gmid
from kohtrim import kit as kits
from kohtrim.config import Corner
from kohtrim.gmid import Table, TableError
from kohtrim.spice import Run, run_ngspice

KIT = kits.kit("ihp-sg13g2")
TT = Corner("tt", "tt", "typ", "typ", 27)


# LOOKUP BETWEEN GRID VALUES
def plane_rows():
    """Density 1e-6 * (vgs + 0.1 vds), gm/ID 20 - 10 vgs, gds/ID 0.01 vds, on a 0.1 V grid at 1 um."""
    rows = []
    for step_d in range(1, 4):
        for step_g in range(0, 11):
            vgs, vds = step_g * 0.1, step_d * 0.1
            rows.append((1.0, vgs, vds, 1e-6 * (vgs + 0.1 * vds), 20 - 10 * vgs, 0.01 * vds))
    return rows


def test_lookup_between_grid_points_is_linear():
    table = Table(plane_rows())
    density, gm_id, gds_id = table.at(1.0, 0.45, 0.15)
    assert density == pytest.approx(1e-6 * (0.45 + 0.015))
    assert gm_id == pytest.approx(15.5)
    assert gds_id == pytest.approx(0.0015)


def test_inverse_lookups_between_grid_points():
    table = Table(plane_rows())
    assert table.vgs_at_gm_id(1.0, 15.5, 0.25) == pytest.approx(0.45)
    assert table.vgs_at_density(1.0, 1e-6 * (0.63 + 0.025), 0.25) == pytest.approx(0.63)


def test_lookup_on_a_grid_point_returns_it():
    assert Table(plane_rows()).at(1.0, 0.3, 0.2)[1] == pytest.approx(17.0)


@pytest.mark.parametrize("call, message", [
    (lambda table: table.at(2.0, 0.5, 0.2), "no length 2"),
    (lambda table: table.at(1.0, 1.2, 0.2), "Vgs 1.200"),
    (lambda table: table.at(1.0, 0.5, 0.35), "Vds 0.350"),
    (lambda table: table.vgs_at_gm_id(1.0, 25, 0.2), "not reached"),
    (lambda table: table.vgs_at_density(1.0, 1.0, 0.2), "out of the sweep"),
])
def test_lookup_off_the_table_fails(call, message):
    with pytest.raises(TableError, match=message):
        call(Table(plane_rows()))


def test_table_file_round_trip(tmp_path):
    path = tmp_path / "table.csv"
    gmid.write_table(path, plane_rows())
    assert Table.read(path).at(1.0, 0.45, 0.15)[1] == pytest.approx(15.5)


@pytest.mark.parametrize("text, message", [
    ("l_um,vgs,vds,id_a_um,gm_id\n", "header"),
    ("l_um,vgs,vds,id_a_um,gm_id,gds_id\n1,0.1,0.1,x,1,1\n", "not a row of numbers"),
    ("l_um,vgs,vds,id_a_um,gm_id,gds_id\n1,0.1,0.1,1\n", "4 values"),
    ("l_um,vgs,vds,id_a_um,gm_id,gds_id\n", "no rows"),
])
def test_garbled_table_file_fails(tmp_path, text, message):
    path = tmp_path / "table.csv"
    path.write_text(text)
    with pytest.raises(TableError, match=message):
        Table.read(path)


def test_missing_table_file_fails(tmp_path):
    with pytest.raises(TableError, match="missing"):
        Table.read(tmp_path / "none.csv")


# ONE POINT AGAINST NGSPICE'S OWN GM
def test_table_point_matches_the_model_gm(tmp_path):
    models = KIT.model_folder()
    lines = KIT.corner_lines(TT, models)
    deck = gmid.sweep_deck(KIT, KIT.nmos, lines, 5.0, 1.0, 3.3, 0.02, 0.1)
    rows = gmid.rows_from_sweep(run_ngspice(Run("sweep", deck), tmp_path / "sweep", models), 5.0, 1.0, 1)
    density, gm_id, _ = Table(rows).at(1.0, 0.8, 1.5)

    op = "\n".join(["gm at one bias", *lines, f"XM1 D G 0 0 {KIT.nmos} w=5u l=1u ng=1", "VG G 0 0.8", "VD D 0 1.5",
                    ".control", "op", f"write out.raw @n.xm1.n{KIT.nmos}[gm] i(vd)", ".endc", ".end"]) + "\n"
    result = run_ngspice(Run("op", op), tmp_path / "op", models)
    current = -result.value("i(vd)")
    assert density == pytest.approx(current / 5.0, rel=1e-3)
    assert gm_id == pytest.approx(result.value(f"@n.xm1.n{KIT.nmos}[gm]") / current, rel=0.02)


def test_pmos_sweep_reads_as_magnitudes(tmp_path):
    models = KIT.model_folder()
    deck = gmid.sweep_deck(KIT, KIT.pmos, KIT.corner_lines(TT, models), 5.0, 1.0, 3.3, 0.1, 0.5)
    rows = gmid.rows_from_sweep(run_ngspice(Run("sweep", deck), tmp_path / "sweep", models), 5.0, 1.0, -1)
    table = Table(rows)
    low, high = table.at(1.0, 0.8, 1.5)[0], table.at(1.0, 1.2, 1.5)[0]
    assert 0 < low < high
