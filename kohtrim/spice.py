import os
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .raw import RawError, read_raw

SEED = 20261225
TIMEOUT_S = 900
OUTPUT = "out.raw"


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    """One ngspice run: its key names its folder and its place in the results."""
    key: str
    deck: str
    raw: bool = True


@dataclass
class Result:
    key: str
    vectors: dict = field(default_factory=dict)
    log: str = ""

    def vector(self, name):
        if name not in self.vectors:
            raise SimulationError(f"run {self.key}: no vector {name} in its raw file")
        return self.vectors[name]

    def value(self, name):
        values = self.vector(name)
        if len(values) != 1:
            raise SimulationError(f"run {self.key}: {name} has {len(values)} points, not one")
        return values[0]


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def spiceinit(models):
    source = Path(models).parent / ".spiceinit"
    if not source.is_file():
        raise SimulationError(f"the kit's {source} is missing")
    # One thread a run: the runs themselves are spread over the cores.
    return source.read_text() + f"\nset num_threads=1\nset rndseed={SEED}\nset filetype=ascii\n"


def kit_name(models):
    """The kit's folder under PDK_ROOT, which the kit's .spiceinit reads as $PDK."""
    root = os.environ.get("PDK_ROOT")
    try:
        return Path(models).resolve().relative_to(Path(root).resolve()).parts[0]
    except (TypeError, ValueError, IndexError):
        raise SimulationError(f"the models {models} do not lie under PDK_ROOT ({root})") from None


def error_lines(output):
    found = []
    for line in output.splitlines():
        text = line.strip().lower()
        if text.startswith(("error", "fatal")) or " error:" in text or "could not find" in text:
            found.append(line.strip())
    return found


def run_ngspice(run, folder, models, ngspice="ngspice"):
    """Run one deck in its own folder and read its raw file; any sign of failure raises."""
    if shutil.which(ngspice) is None:
        raise SimulationError("ngspice is not on the PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit(models))
    (folder / "run.sp").write_text(run.deck)
    environment = dict(os.environ, PDK=kit_name(models), OMP_NUM_THREADS="1")
    try:
        finished = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                  env=environment, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"run {run.key}: ngspice did not finish in {TIMEOUT_S} s") from None
    log = finished.stdout + finished.stderr
    (folder / "run.log").write_text(log)
    errors = error_lines(log)
    if finished.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit status {finished.returncode}"
        raise SimulationError(f"run {run.key} failed: {reason} (log in {folder / 'run.log'})")
    result = Result(run.key, log=log)
    if run.raw:
        try:
            plots = read_raw(folder / OUTPUT)
        except RawError as error:
            raise SimulationError(f"run {run.key}: {error}") from None
        for _, vectors in plots:
            result.vectors.update(vectors)
    return result


def run_batch(runs, root, models, executor=None):
    """Run every deck, each in root/KEY, and return the results by key in the order of runs.

    Any concurrent.futures executor may be given; by default a process pool spans the cores.
    """
    keys = [run.key for run in runs]
    if len(set(keys)) != len(keys):
        raise SimulationError("two runs of one batch share a key")
    own = executor is None
    if own:
        executor = ProcessPoolExecutor(max_workers=min(workers(), max(1, len(runs))))
    try:
        futures = [executor.submit(run_ngspice, run, Path(root) / run.key, models) for run in runs]
        return {run.key: future.result() for run, future in zip(runs, futures)}
    finally:
        if own:
            executor.shutdown(cancel_futures=True)
