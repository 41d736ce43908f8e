import itertools
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, comparators, design, gmid, oscillator, passives, prediction, settle, sizes as sizes_file
from .equations import DesignError
from .spice import SimulationError, run_batch

ROOT = Path(__file__).resolve().parent.parent
HELD = Path(__file__).resolve().with_name("held.toml")


class CheckError(RuntimeError):
    pass


@dataclass
class Steps:
    """Runs batches for the steps, counts their ngspice runs and times them."""
    build: Path
    models: Path
    executor: object = None
    counts: dict = field(default_factory=dict)
    started: dict = field(default_factory=dict)
    step: str = ""

    def begin(self, name):
        self.step = name
        self.started[name] = time.monotonic()
        self.counts.setdefault(name, 0)
        print(f"\n== {name}")

    def end(self):
        seconds = time.monotonic() - self.started[self.step]
        print(f"-- {self.step}: {self.counts[self.step]} ngspice runs, {seconds:.1f} s")

    def batch(self, runs, folder):
        self.counts[self.step] += len(runs)
        return run_batch(runs, self.build / "runs" / folder, self.models, self.executor)

    def total(self):
        return sum(self.counts.values())


def table(headers, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(headers, *rows)]
    line = lambda cells: "| " + " | ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)) + " |"
    return "\n".join([line(headers), "|" + "|".join("-" * (width + 2) for width in widths) + "|"] + [line(row) for row in rows])


# STEP 1
def currents(config):
    op = design.operating_point(config)
    print(table(("quantity", "value"), op.rows()))
    return op


# STEP 2
def square_law(config, op, steps, sizes):
    kit = config.kit
    lines = kit.corner_lines(config.corner("tt"))
    results = steps.batch([design.operating_point_run(kit, model, lines, config.vdd) for model in (kit.nmos, kit.pmos)], "square_law")
    parameters = {model: design.device_parameters(kit, model, results[f"op_{model}"]) for model in (kit.nmos, kit.pmos)}
    print(table(("device", "K' (uA/V2)", "Vth (V)"),
                [(model, f"{value.k_prime * 1e6:.1f}", f"{value.vth:.3f}") for model, value in parameters.items()]))
    rows, proposals = [], {}
    for group in design.groups(config, op):
        if group.kind not in ("nmos", "pmos"):
            continue
        proposal = design.square_law(config, op, group, parameters, kit)
        proposals[group.key] = proposal
        rows.append((group.key, group.count, f"{group.current * 1e6:.3f}", f"{proposal.ratio:.3f}", proposal.note))
    for plan in comparators.plans(config):
        for group in comparators.groups(plan):
            rows.append((group.key, group.count, f"{group.current * 1e6:.3f}", "-", "from the offset budget in step 4"))
    print(table(("group", "devices", "I each (uA)", "W/L", "basis"), rows))
    return parameters, proposals


# STEP 3
def tables(config, steps, processes):
    kit = config.kit
    settings = {"width_um": config.gmid_width_um, "lengths_um": config.gmid_lengths_um,
                "vgs_step": config.gmid_vgs_step, "vds_step": config.gmid_vds_step}
    runs, found = [], {}
    for process in processes:
        corner = design_corner(config, process)
        runs += gmid.sweep_runs(kit, kit.corner_lines(corner), process, settings, config.vdd)
    results = steps.batch(runs, "gmid")
    for process in processes:
        for model in (kit.nmos, kit.pmos):
            rows = []
            for run in runs:
                if run.key.startswith(f"{model}_{process}_"):
                    length = float(run.key.rsplit("_l", 1)[1])
                    sign = -1 if model == kit.pmos else 1
                    rows += gmid.rows_from_sweep(results[run.key], config.gmid_width_um, length, sign)
            path = steps.build / "gmid" / f"{model}_{process}.csv"
            gmid.write_table(path, rows)
            found[(model, process)] = gmid.Table(rows, path.name)
            print(f"wrote {path} ({len(rows)} points)")
    return found


def design_corner(config, process):
    for corner in config.corners:
        if corner.process == process and corner.res == "typ" and corner.cap == "typ":
            return corner
    for corner in config.corners:
        if corner.process == process:
            return corner
    raise DesignError(f"no corner of process {process}")


# STEP 4
def refine(config, op, found, proposals, committed):
    kit = config.kit
    tables_tt = {model: found[(model, "tt")] for model in (kit.nmos, kit.pmos)}
    refined = design.refine(config, op, tables_tt, kit.mismatch(), kit)
    rows = []
    for group in design.groups(config, op):
        size = refined[group.key]
        first = proposals.get(group.key)
        first_text = f"{first.width:.2f}/{first.length:g}" if first else "-"
        stack = f" x{size.stack}" if size.stack > 1 else ""
        shape = f"{size.w:g}/{size.l:g}{stack}" + (f" b={size.bends}" if group.kind == "rppd" else "")
        rows.append((group.key, first_text, shape, size.note))
    sigma = config.comparators["sigma_mv"] * (1 - config.comparators["margin_pct"] / 100) * 1e-3
    mismatch = kit.mismatch()
    for plan in comparators.plans(config):
        found = comparators.size(plan, sigma, config.comparators["shares"], tables_tt, mismatch, kit,
                                 config.design["design_vds"], config.comparators["matched_length_um"],
                                 config.comparators["matched_width_um"])
        for name, size in found.items():
            refined[f"{plan.cell}.{name}"] = size
            stack = f" x{size.stack}" if size.stack > 1 else ""
            rows.append((f"{plan.cell}.{name}", "-", f"{size.w:g}/{size.l:g}{stack}", size.note))
        drawn = {plan.cell: {name: size.as_table("nmos") for name, size in found.items()}}
        hand = comparators.offset(plan, drawn, mismatch, kit) * 1e3
        rows.append((f"{plan.cell} offset", "-", f"sigma {hand:.2f} mV by hand", f"sized for {sigma * 1e3:.2f} mV"))
    print(table(("group", "square law W/L (um)", "from the tables (um)", "basis"), rows))
    return refined


def held_groups(committed):
    """The logic groups that keep their drawn sizes: the committed ones, or the tool's for a new configuration."""
    found = {}
    for cell, groups in committed.items():
        for name, group in groups.items():
            if group.get("held"):
                found.setdefault(cell, {})[name] = dict(group)
    return found or sizes_file.read(HELD)


def compose(config, op, refined, committed):
    """The sizes before the settle: held groups as committed, every other group as refined."""
    composed = held_groups(committed)
    kinds = {group.key: group.kind for group in design.groups(config, op)}
    for key, size in refined.items():
        cell, name = key.split(".", 1)
        composed.setdefault(cell, {})[name] = size.as_table(kinds.get(key, "nmos"))
    return composed


def sized_differences(refined, committed):
    """Groups that the tool sizes without a settle (the comparators) whose committed size is not the tool's."""
    found = []
    for plan_cell in comparators.CELLS:
        for key, size in refined.items():
            cell, name = key.split(".", 1)
            if cell != plan_cell:
                continue
            wanted = size.as_table("nmos")
            have = committed.get(cell, {}).get(name)
            if have is None or {field: have.get(field) for field in wanted} != wanted:
                found.append(f"{key} is {have} in the sizes file, the tool gives {wanted}")
    return found


# STEP 6
def project_path(path):
    """A path as the project names it, from its root where it lies inside."""
    resolved = Path(path).resolve()
    return resolved.relative_to(ROOT).as_posix() if resolved.is_relative_to(ROOT) else str(path)


def netlist_texts(config, op, sizes):
    kit = config.kit
    plans = {plan.cell: plan for plan in comparators.plans(config)}
    texts = {
        "comp_high": cells.comp_high(kit, sizes, plans["comp_high"]),
        "comp_low": cells.comp_low(kit, sizes, plans["comp_low"]),
        "rs_latch": cells.rs_latch(kit, sizes),
        "ramp_core": cells.ramp_core(kit, sizes, op.sink_units, design.MASTER_UNITS, design.LEG_UNITS, design.PMOS_UNITS),
        "cap_array": cells.cap_array(kit, sizes, config.tiles),
        "vi_ref": cells.vi_ref(kit, sizes, design.REFERENCE_UNITS),
        design.top_cell(config): cells.top(kit, sizes, design.REFERENCE_UNITS, design.top_cell(config)),
    }
    header = cells.GENERATOR.format(sizes=project_path(config.sizes_path), config=project_path(config.path))
    return {cell: header + "\n" + text for cell, text in texts.items()}


def write_netlists(config, op, sizes, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for cell, text in netlist_texts(config, op, sizes).items():
        path = folder / f"{cell}.spice"
        path.write_text(text)
        paths.append(path)
    return paths


# OSCILLATOR RUNS
def device_vector(kit, path, kind):
    model = kit.nmos if kind == "nmos" else kit.pmos
    return f"@n.xosc.{path}.n{model}[ids]"


def probes(config, sizes):
    """Device currents that the oscillator runs save: the two switches and each steady branch.

    A stacked device is probed at its first part, which carries the current of the whole stack.
    """
    kit = config.kit
    top = design.top_cell(config)

    def device(instance, cell, group, kind, inside=""):
        try:
            stack = sizes[cell][group].get("stack", 1)
        except KeyError:
            raise DesignError(f"the sizes give no {cell}.{group} to probe") from None
        return device_vector(kit, f"{inside}{instance}{'a' if stack > 1 else ''}", kind)

    return {
        "i1": [device("xsw1", "ramp_core", "charge_switch", "pmos", "xcore.")],
        "i2": [device("xsw2", "ramp_core", "discharge_switch", "nmos", "xcore.")],
        "reference": [device("xmf", "vi_ref", "follower", "nmos", "xref.")],
        "amplifier": [device(f"xma{index}", "vi_ref", "pair", "pmos", "xref.") for index in (1, 2)],
        "master": [device(f"xmm{index}", top, "master", "pmos") for index in range(1, design.REFERENCE_UNITS + 1)],
        "leg": [device(f"xml{index}", "ramp_core", "unit", "nmos", "xcore.") for index in range(1, design.LEG_UNITS + 1)],
        "i2_dump": [device("xdm2", "ramp_core", "discharge_dump", "pmos", "xcore.")],
        "level": [device("xpv", "ramp_core", "source", "pmos", "xcore."),
                  device("xlb", "ramp_core", "cascode_bias", "nmos", "xcore.")],
    }


def simulate(config, steps, jobs, folder, vdd=None):
    """Oscillator transients, one a job of (key, corner, netlist paths, sizes, longest period in us); figures by key."""
    kit = config.kit
    runs = [oscillator.run(config, key, kit.corner_lines(config.corner(corner)), [Path(path).resolve() for path in paths],
                           design.top_cell(config), probes(config, sizes), longest, vdd)
            for key, corner, paths, sizes, longest in jobs]
    results = steps.batch(runs, folder)
    figures = {}
    for key, corner, _, sizes, _ in jobs:
        try:
            figures[key] = oscillator.measure(oscillator.waveform(results[key], probes(config, sizes)), config.vh, config.vl)
        except oscillator.MeasureError as error:
            raise SimulationError(f"oscillator run {key} at {corner}: {error}") from None
    return figures


def target_rows(config, figures):
    """(figure, measured, target, error %, met) of the settle targets at tt."""
    tolerance = config.tolerance_pct
    rows = []
    for name, measured, target in (("period (us)", figures.period_us, config.period_us),
                                   ("charge time (us)", figures.charge_us, config.charge_us),
                                   ("discharge time (us)", figures.discharge_us, config.discharge_us)):
        error = (measured / target - 1) * 100
        rows.append((name, measured, target, error, abs(error) <= tolerance))
    limit = config.budget["supply_limit_ua"]
    rows.append(("supply (uA)", figures.supply_ua, limit, (figures.supply_ua / limit - 1) * 100, figures.supply_ua <= limit))
    return rows


def print_targets(rows, tolerance):
    print(table(("target at tt", "measured", "target", "error %", "met"),
                [(name, f"{measured:.4f}", f"{target:g}" + ("" if name.startswith("supply") else f" +-{tolerance:g}%"),
                  f"{error:+.2f}", "yes" if met else "NO") for name, measured, target, error, met in rows]))


def missed(rows):
    return [row[0] for row in rows if not row[4]]


# STEP 5
def hand_values(config, op, sizes, found, values, corner):
    """The prediction of one corner, from the gm/ID tables of its process and its passive values."""
    process = config.corner(corner).process
    kit = config.kit
    return prediction.predict(config, op, sizes, {model: found[(model, process)] for model in (kit.nmos, kit.pmos)}, values)


def longest_period(config, hand):
    """The longest period that a run must hold: the hand period or the target, whichever is longer, and
    the error that prediction.tolerance_pct allows the hand value."""
    return max(hand["charge_us"] + hand["discharge_us"], config.period_us) * (1 + config.prediction_tolerance_pct / 100)


def settle_sizes(config, op, refined, committed, found, steps, build):
    start = compose(config, op, refined, committed)
    values = passive_values(config, steps, start, ["tt"])["tt"]
    longest = longest_period(config, hand_values(config, op, start, found, values, "tt"))
    print(f"settle transients hold periods of up to {longest:.3f} us ({oscillator.stop_us(longest):.3g} us long)")
    counter = itertools.count(1)

    def evaluate(candidates):
        jobs = []
        for candidate in candidates:
            key = f"point{next(counter):03d}"
            jobs.append((key, "tt", write_netlists(config, op, candidate, build / "settle" / key), candidate, longest))
        figures = simulate(config, steps, jobs, "settle")
        return [figures[key] for key, *_ in jobs]

    search = settle.Settle(config, op, start, evaluate)
    final, figures, result = search.run()
    rows = []
    for number, (point, point_figures) in enumerate(search.history, 1):
        rows.append((number, *(f"{value:g}" for value in point), f"{point_figures.period_us:.4f}",
                     f"{point_figures.charge_us:.4f}", f"{point_figures.discharge_us:.4f}",
                     f"{point_figures.amplifier_ua:.3f}", f"{point_figures.supply_ua:.2f}"))
    print(table(("point", *(f"{key}.{field}" for key, field in settle.VARIABLES), "period (us)", "charge (us)",
                 "discharge (us)", "amplifier (uA)", "supply (uA)"), rows))
    print(f"least_squares: {result.message} ({result.nfev} evaluations)")
    targets = target_rows(config, figures)
    print_targets(targets, config.tolerance_pct)
    for text in search.stops:
        print(f"bound: {text}")
    if search.stops and missed(targets):
        raise CheckError(f"the settle missed {', '.join(missed(targets))} at tt against a bound: " + "; ".join(search.stops))
    return final, figures


# STEP 7
def passive_values(config, steps, sizes, corners):
    kit = config.kit
    resistors = [sizes["vi_ref"]["resistor"], sizes["vi_ref"]["tail_resistor"]]
    tile = sizes["cap_array"]["tile"]
    runs = [passives.run(kit, f"passives_{name}", kit.corner_lines(config.corner(name)), resistors, tile) for name in corners]
    results = steps.batch(runs, "passives")
    return {name: passives.read(results[f"passives_{name}"], len(resistors)) for name in corners}


def branch_rows(config, figures):
    """Measured steady branches against their supply budgets at tt."""
    branches = figures.branches_ua
    duty = figures.charge_us / figures.period_us
    measured = {
        "vi_ref_resistor": branches["reference"],
        "vi_ref_amplifier": branches["amplifier"],
        "trim_dac": branches["master"],
        # I1 is steered, into RAMP or into its dump, so it flows for the whole cycle.
        "i1": branches["leg"] + figures.i1_ua,
        "i2_steered": branches["i2_dump"] * duty,
        "level": branches["level"],
    }
    rest = figures.supply_ua - sum(measured.values())
    margin = 1 + config.budget["branch_margin_pct"] / 100
    rows = []
    for name, value in measured.items():
        budget = config.supply_budget[name]
        rows.append((name, value, budget, value <= budget * margin, ""))
    held = sum(config.supply_budget[name] for name in ("comp_low", "comp_high", "latch"))
    rows.append(("comp_low + comp_high + latch", rest, held, rest <= held * margin, ""))
    return rows


def predict(config, op, sizes, found, steps, netlists):
    corners = config.prediction_corners
    values = passive_values(config, steps, sizes, corners)
    predicted = {name: hand_values(config, op, sizes, found, values[name], name) for name in corners}
    jobs = [(name, name, netlists, sizes, longest_period(config, predicted[name])) for name in corners]
    figures = simulate(config, steps, jobs, "prediction")
    rows = prediction.rows(predicted, figures, corners)
    text = prediction.markdown(rows, corners, "")
    print(text)
    far = prediction.worst(rows)
    tolerance = config.prediction_tolerance_pct
    prediction_failed = ""
    if abs(far.error_pct) > tolerance:
        prediction_failed = f"prediction of {far.figure} at {far.corner} is {far.error_pct:+.1f}% off, past {tolerance:g}%"

    targets = target_rows(config, figures["tt"])
    print_targets(targets, config.tolerance_pct)
    branches = branch_rows(config, figures["tt"])
    print(f"Each branch may lie up to {config.budget['branch_margin_pct']:g}% over its budget, as in the settle.")
    print(table(("branch at tt", "measured (uA)", "budget (uA)", "within", "note"),
                [(name, f"{value:.2f}", f"{budget:g}", "yes" if within else "NO", note)
                 for name, value, budget, within, note in branches]))
    over = [f"{name} branch {value:.2f} uA over its {budget:g} uA budget"
            for name, value, budget, within, note in branches if not within and not note]
    return {"figures": figures, "rows": rows, "table": text, "targets": targets, "branches": branches,
            "over_budget": over, "prediction_failed": prediction_failed, "passives": values}


def prediction_document(config, report, command):
    corners = ", ".join(f"{name} ({config.corner(name).process}, res {config.corner(name).res}, cap {config.corner(name).cap})"
                        for name in config.prediction_corners)
    tt = report["figures"]["tt"]
    return "\n".join([
        "# Prediction table",
        "",
        f"Made by `{command}` at {config.vdd:g} V and {config.temp:g} C, at the corners {corners}.",
        "",
        "The predicted values are hand equations of the sizing tool. The reference current is VL over the",
        "rppd resistance of the corner, and mirrors copy it by their width ratios with gds/ID from the gm/ID",
        "tables. The rise and fall times move the tiles, the RAMP loads and the RAMP wiring from one loop delay",
        "of I2 under VL to one loop delay of I1 over VH, with the delays of budget.loop_delay_low_ns and",
        "budget.loop_delay_high_ns. The predicted supply counts the steady branches, the comparator currents",
        "scaled with the master current of the corner, and the charge drawn once a cycle by the load copies",
        "of each comparator as RAMP crosses its threshold and by the CLK load. It leaves out the nodes inside",
        "the latch, the kick of the comp_low boost tail and the crowbar current of the comparator outputs.",
        "",
        "The simulated values come from a schematic transient of the whole oscillator at the nominal code, with",
        "a capacitor in place of the RAMP wiring of the extracted top. They are averaged over the cycles after",
        "the first, and the rise and fall times are measured trough to peak and peak to trough.",
        "",
        report["table"].rstrip(),
        "",
        f"At tt the simulated period is {tt.period_us:.4f} us, the ramp runs from {tt.trough_v:.3f} V to {tt.peak_v:.3f} V,",
        f"and {tt.cycles} whole cycles after the first were averaged.",
        "",
    ])
