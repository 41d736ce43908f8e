import tomllib

import pytest

from conftest import ROOT
from kohtrim import cli, config as config_file, design, oscillator, sizes as sizes_file, tool

CONFIG = ROOT / "configs/pwm800k.toml"


class Counted(RuntimeError):
    pass


@pytest.fixture
def batches(monkeypatch):
    """Counts the ngspice runs that the tool asks for, and stops at the first batch."""
    runs = []

    def batch(found, folder, models, executor=None):
        runs.extend(found)
        raise Counted(f"{len(found)} runs in {folder.name}")
    monkeypatch.setattr(tool, "run_batch", batch)
    return runs


def variant(tmp_path, name="pwm400k", change=None):
    """A configuration copied from pwm800k under another name, at 400 kHz with the same capacitor."""
    values = tomllib.loads(CONFIG.read_text())
    values["name"] = name
    values["timing"].update(period_us=2.5, charge_us=2.3, discharge_us=0.2)
    if change:
        change(values)
    path = tmp_path / f"{name}.toml"
    path.write_text(toml_text(values))
    return path


def toml_text(values, prefix=""):
    """Just enough TOML for the configurations: tables, arrays of tables, numbers, text and lists."""
    lines, tables = [], []
    for key, value in values.items():
        if isinstance(value, dict):
            tables.append((key, value))
        elif isinstance(value, list) and value and isinstance(value[0], dict):
            for entry in value:
                lines += ["", f"[[{prefix}{key}]]", toml_text(entry).strip()]
        else:
            lines.append(f"{key} = {literal(value)}")
    for key, value in tables:
        lines += ["", f"[{prefix}{key}]", toml_text(value, f"{prefix}{key}.")]
    return "\n".join(lines) + "\n"


def literal(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, list):
        return "[" + ", ".join(literal(item) for item in value) + "]"
    return repr(value)


def test_toml_writer_gives_back_the_configuration(tmp_path):
    path = variant(tmp_path)
    values = tomllib.loads(path.read_text())
    assert values["corner"][1]["name"] == "ss_wcs"
    assert values["budget"]["supply_ua"]["trim_dac"] == 5
    assert config_file.load(path).period_us == 2.5


# A CONFIGURATION UNDER ANOTHER NAME
def test_variant_names_its_cells_and_files(tmp_path):
    config = config_file.load(variant(tmp_path))
    op = design.operating_point(config)
    assert design.top_cell(config) == "pwm400k_osc"
    assert "pwm400k_osc.master" in {group.key for group in design.groups(config, op)}
    assert design.mirrors(op, config)["reference"][0] == ("vi_ref.reference", "pwm400k_osc.master")
    assert config.sizes_path == tmp_path / "pwm400k.sizes.toml"
    assert config.netlist_folder.as_posix() == "netlist/pwm400k"
    assert config.prediction_path.as_posix() == "doc/prediction/pwm400k.md"


def committed_as(config):
    """The committed sizes of pwm800k with the master under the variant's top cell."""
    found = sizes_file.read(ROOT / "configs/pwm800k.sizes.toml")
    found[design.top_cell(config)] = found.pop("pwm800k_osc")
    return found


def test_variant_netlists_carry_its_name(tmp_path):
    config = config_file.load(variant(tmp_path))
    op = design.operating_point(config)
    paths = tool.write_netlists(config, op, committed_as(config), tmp_path / "netlist")
    assert sorted(path.name for path in paths) == sorted(f"{cell}.spice" for cell in (
        "comp_high", "comp_low", "rs_latch", "ramp_core", "cap_array", "vi_ref", "pwm400k_osc"))
    top = (tmp_path / "netlist" / "pwm400k_osc.spice").read_text()
    assert ".subckt pwm400k_osc VDD VSS VH VL RST RAMP CLK" in top
    assert "pwm800k" not in top.replace("pwm800k.sizes", "")


def test_new_configuration_starts_from_step4_and_the_logic_sizes(tmp_path):
    config = config_file.load(variant(tmp_path))
    op = design.operating_point(config)
    committed = committed_as(config)
    refined = {}
    for cell, groups in committed.items():
        for name, group in groups.items():
            if not group.get("held"):
                fields = {key: group[key] for key in ("w", "l", "ng", "stack", "bends") if key in group}
                refined[f"{cell}.{name}"] = design.Size(**fields)
    composed = tool.compose(config, op, refined, {})
    assert composed["rs_latch"] == committed["rs_latch"]
    assert composed["comp_low"]["boost_switch"]["held"]
    assert composed["pwm400k_osc"]["master"] == {key: committed["pwm400k_osc"]["master"][key] for key in ("w", "l", "ng", "stack")}


def test_logic_of_a_new_configuration_is_that_of_the_drawn_cells():
    held = tool.held_groups({})
    drawn = sizes_file.read(ROOT / "configs/pwm800k.sizes.toml")
    assert held == tool.held_groups(drawn)


def stacked_master(config, stack):
    found = committed_as(config)
    found[design.top_cell(config)]["master"]["stack"] = stack
    return found


@pytest.mark.parametrize("stack, name", [(1, "xmm1"), (2, "xmm1a")])
def test_master_probe_follows_its_stack(tmp_path, stack, name):
    config = config_file.load(variant(tmp_path))
    probes = tool.probes(config, stacked_master(config, stack))
    assert probes["master"][0] == f"@n.xosc.{name}.nsg13_hv_pmos[ids]"


def test_stacked_source_is_probed_at_its_first_part(tmp_path):
    config = config_file.load(variant(tmp_path))
    found = committed_as(config)
    found["ramp_core"]["source"]["stack"] = 3
    assert tool.probes(config, found)["level"][0] == "@n.xosc.xcore.xpva.nsg13_hv_pmos[ids]"


def test_netlist_holds_the_probed_stack_part(tmp_path):
    config = config_file.load(variant(tmp_path))
    found = stacked_master(config, 2)
    text = tool.netlist_texts(config, design.operating_point(config), found)["pwm400k_osc"]
    assert "XMM1A IM PB MM1_1 VDD" in text


@pytest.mark.parametrize("predicted, longest", [(2.4, 2.5 * 1.25), (2.6, 2.6 * 1.25)])
def test_transient_of_the_variant_follows_its_period(tmp_path, predicted, longest):
    config = config_file.load(variant(tmp_path))
    hand = {"charge_us": predicted * 0.92, "discharge_us": predicted * 0.08}
    assert tool.longest_period(config, hand) == pytest.approx(longest)
    assert oscillator.stop_us(tool.longest_period(config, hand)) == pytest.approx(0.3 + 4.6 * longest)


# WHAT RUNS BEFORE THE FIRST NGSPICE RUN
def test_variant_without_sizes_reaches_step2(tmp_path, batches, capsys):
    with pytest.raises(Counted, match="2 runs in square_law"):
        cli.main(["size", str(variant(tmp_path)), "--build", str(tmp_path / "build"), "--workers", "1"])
    assert len(batches) == 2
    out = capsys.readouterr().out
    assert "pwm400k.sizes.toml is not written yet: the settle starts from the sizes of step 4" in out


@pytest.mark.parametrize("command", [["size", "--check"], ["netlist"]])
def test_variant_without_sizes_says_how_to_start(tmp_path, batches, capsys, command):
    path = variant(tmp_path)
    assert cli.main([command[0], str(path), *command[1:]]) == 1
    assert batches == []
    error = capsys.readouterr().err
    assert "pwm400k.sizes.toml is missing; python -m kohtrim size" in error
    assert "make size CONFIG=pwm400k" in error


REFUSED = [
    ("unknown key", lambda values: values["timing"].update(jitter_pct=1), "unknown key timing.jitter_pct in [timing]"),
    ("misspelt budget", lambda values: values["budget"]["supply_ua"].update(trimdac=values["budget"]["supply_ua"].pop("trim_dac")),
     "missing key budget.supply_ua.trim_dac ([budget.supply_ua] has trimdac, which no step reads)"),
    ("discharge longer than the charge", lambda values: values["timing"].update(charge_us=1.0, discharge_us=1.5),
     "timing.discharge_us (1.5 us) must be shorter than timing.charge_us (1 us)"),
    ("larger capacitor on the old budgets", lambda values: values["capacitor"].update(total_pf=8.0),
     "the reference current is 10.230 uA by the period equation, past budget.supply_ua.vi_ref_resistor (5 uA)"),
    ("loads without room for the tiles", lambda values: values["load"].update(wiring_ff=2000),
     "which leaves no room for the tiles in capacitor.total_pf (2 pF)"),
]


@pytest.mark.parametrize("case, change, message", REFUSED, ids=[case[0] for case in REFUSED])
def test_refused_configuration_runs_no_ngspice(tmp_path, batches, capsys, case, change, message):
    path = variant(tmp_path, change=change)
    assert cli.main(["size", str(path), "--build", str(tmp_path / "build")]) == 1
    assert batches == []
    assert message in capsys.readouterr().err


def test_file_under_another_name_runs_no_ngspice(tmp_path, batches, capsys):
    path = variant(tmp_path)
    moved = path.rename(tmp_path / "other.toml")
    assert cli.main(["size", str(moved)]) == 1
    assert batches == []
    assert "it must be the file's name, 'other'" in capsys.readouterr().err
