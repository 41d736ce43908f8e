import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import config as config_file
from . import design, sizes as sizes_file, tool
from .cells import NetlistError
from .equations import DesignError
from .gmid import TableError
from .kit import KitError
from .sizes import SizesError
from .spice import SimulationError, workers

FAILURES = (config_file.ConfigError, DesignError, KitError, NetlistError, SimulationError, SizesError, TableError,
            tool.CheckError)
SIZES_HEADER = [
    "Settled sizes of {name}, written by python -m kohtrim size {config} (make size).",
    "The netlists and layouts are built from this file. Widths and lengths are in um; a stack is",
    "that many devices in series on one gate, and a held group keeps the size drawn for it.",
]


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m kohtrim")
    commands = parser.add_subparsers(dest="command", required=True)
    size = commands.add_parser("size", help="size the oscillator of a configuration")
    size.add_argument("config", type=Path)
    size.add_argument("--check", action="store_true",
                      help="steps 1 to 4 and the committed sizes at the prediction corners; no settle, and "
                      "nothing written outside the build folder")
    size.add_argument("--build", type=Path, default=Path("build"))
    size.add_argument("--workers", type=int, default=workers())
    netlist = commands.add_parser("netlist", help="write the netlists of a configuration from its sizes file")
    netlist.add_argument("config", type=Path)
    netlist.add_argument("--out", type=Path)
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    try:
        if options.command == "netlist":
            return write_netlists(options)
        return size(options)
    except FAILURES as error:
        print(f"kohtrim: {error}", file=sys.stderr)
        return 1


def committed_sizes(config, required):
    """The sizes file of the configuration; a new one has none until the first full sizing writes it."""
    if config.sizes_path.is_file():
        return sizes_file.read(config.sizes_path)
    if required:
        raise SizesError(f"sizes file {config.sizes_path} is missing; python -m kohtrim size "
                         f"{tool.project_path(config.path)} (make size CONFIG={config.name}) sizes a new "
                         f"configuration from step 4 and writes it")
    print(f"{config.sizes_path} is not written yet: the settle starts from the sizes of step 4 and the logic "
          f"sizes of {tool.project_path(tool.HELD)}")
    return {}


def write_netlists(options):
    config = config_file.load(options.config)
    op = design.operating_point(config)
    committed = committed_sizes(config, required=True)
    folder = options.out or config.netlist_folder
    for path in tool.write_netlists(config, op, committed, folder):
        print(f"wrote {path}")
    return 0


def size(options):
    started = time.monotonic()
    config = config_file.load(options.config)
    committed = committed_sizes(config, required=options.check)
    build = options.build / "kohtrim" / config.name
    with ProcessPoolExecutor(max_workers=max(1, options.workers)) as executor:
        steps = tool.Steps(build, config.kit.model_folder(), executor)

        steps.begin("step 1: currents from the period equation")
        op = tool.currents(config)
        steps.end()

        steps.begin("step 2: first sizes by the square law")
        _, proposals = tool.square_law(config, op, steps, committed)
        steps.end()

        steps.begin("step 3: gm/ID tables")
        processes = list(dict.fromkeys(config.corner(name).process for name in config.prediction_corners))
        tables = tool.tables(config, steps, processes)
        steps.end()

        steps.begin("step 4: sizes from the tables")
        refined = tool.refine(config, op, tables, proposals, committed)
        steps.end()

        if options.check:
            # The netlists that make lays out and signoff compares, so the check simulates those.
            final = committed
            differences = tool.sized_differences(refined, committed)
            if differences:
                raise tool.CheckError("the comparator sizes are not the tool's: " + "; ".join(differences))
            netlists = options.build / "netlist" / config.name
        else:
            steps.begin("step 5: settle at tt")
            final, _ = tool.settle_sizes(config, op, refined, committed, tables, steps, build)
            steps.end()
            netlists = config.netlist_folder

        steps.begin("step 6: netlists")
        paths = tool.write_netlists(config, op, final, netlists)
        for path in paths:
            print(f"wrote {path}")
        if not options.check:
            header = [line.format(name=config.name, config=tool.project_path(config.path)) for line in SIZES_HEADER]
            config.sizes_path.write_text(sizes_file.text(final, header))
            print(f"wrote {config.sizes_path}")
        steps.end()

        steps.begin("step 7: prediction table")
        report = tool.predict(config, op, final, tables, steps, paths)
        steps.end()

    command = f"python -m kohtrim size {tool.project_path(config.path)}" + (" --check" if options.check else "")
    document = tool.prediction_document(config, report, command)
    # Paths of the configuration are taken from the project's root, where make runs the tool.
    target = build / "prediction.md" if options.check else config.prediction_path
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(document)
    print(f"wrote {target}")

    per_step = ", ".join(f"{name.split(':')[0]} {count}" for name, count in steps.counts.items())
    print(f"\nngspice runs: {steps.total()} ({per_step})")
    print(f"wall time: {time.monotonic() - started:.1f} s")
    failed = tool.missed(report["targets"]) + report["over_budget"]
    if report["prediction_failed"]:
        failed.append(report["prediction_failed"])
    if failed:
        raise tool.CheckError("missed: " + "; ".join(failed))
    return 0
