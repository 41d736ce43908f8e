import random
import threading
import time
from concurrent.futures import Executor, Future, ThreadPoolExecutor

import pytest

from kohtrim import kit as kits
from kohtrim.kit import KitError
from kohtrim.raw import RawError, read_raw
from kohtrim.spice import Result, Run, SimulationError, run_batch, run_ngspice

KIT = kits.kit("ihp-sg13g2")
DIVIDER_RAW = """\
Title: divider
Date: Fri Dec 25 10:00:00  2026
Plotname: Operating Point
Flags: real
No. Variables: 2
No. Points: 1
Variables:
\t0\tv(a)\tvoltage
\t1\tv(b)\tvoltage
Values:
 0\t1.000000000000000e+00
\t5.000000000000000e-01
"""


@pytest.fixture(scope="module")
def models():
    return KIT.model_folder()


def divider_deck(top, bottom):
    return "\n".join([f"divider {top} {bottom}", "VA A 0 1", f"R1 A B {top}k", f"R2 B 0 {bottom}k",
                      ".control", "op", "write out.raw v(b)", ".endc", ".end"]) + "\n"


# RAW FILES
def test_raw_file_is_read(tmp_path):
    path = tmp_path / "divider.raw"
    path.write_text(DIVIDER_RAW)
    [(name, vectors)] = read_raw(path)
    assert name == "Operating Point"
    assert vectors == {"v(a)": [1.0], "v(b)": [0.5]}


@pytest.mark.parametrize("old, new, message", [
    ("5.000000000000000e-01", "5.0000x0e-01", "not a number"),
    ("5.000000000000000e-01", "nan", "nan"),
    ("No. Points: 1", "No. Points: 2", "end at point 1"),
    ("No. Variables: 2", "No. Variables: 3", "garbled variable line"),
    ("Flags: real", "Flags: binary", "neither real nor complex"),
    ("Plotname: Operating Point\n", "", "Plotname"),
])
def test_garbled_raw_file_fails(tmp_path, old, new, message):
    text = DIVIDER_RAW
    assert old in text
    path = tmp_path / "garbled.raw"
    path.write_text(text.replace(old, new))
    with pytest.raises(RawError, match=message):
        read_raw(path)


def test_raw_file_cut_before_its_values_fails(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_text(DIVIDER_RAW.split("Values:")[0])
    with pytest.raises(RawError, match="Values"):
        read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(RawError, match="missing"):
        read_raw(tmp_path / "none.raw")


# ONE RUN
def test_run_reads_its_raw_file(tmp_path, models):
    result = run_ngspice(Run("divider", divider_deck(3, 1)), tmp_path / "divider", models)
    assert result.value("v(b)") == pytest.approx(0.25)


def test_missing_ngspice_fails(tmp_path, models, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice is not on the PATH"):
        run_ngspice(Run("divider", divider_deck(3, 1)), tmp_path / "divider", models)


def test_missing_model_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="is missing"):
        KIT.model_folder()


def test_models_outside_the_kit_root_fail(tmp_path, models, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimulationError, match="do not lie under PDK_ROOT"):
        run_ngspice(Run("divider", divider_deck(3, 1)), tmp_path / "divider", models)


def test_missing_library_in_a_deck_fails(tmp_path, models):
    deck = divider_deck(3, 1).replace("VA A 0 1", f".lib {tmp_path}/none.lib mos_tt\nVA A 0 1")
    with pytest.raises(SimulationError, match="failed"):
        run_ngspice(Run("nolib", deck), tmp_path / "nolib", models)


def test_error_line_fails(tmp_path, models):
    deck = divider_deck(3, 1).replace("R1 A B 3k", "R1 A B threek")
    with pytest.raises(SimulationError, match="failed"):
        run_ngspice(Run("garbled", deck), tmp_path / "garbled", models)


def test_run_without_output_fails(tmp_path, models):
    deck = divider_deck(3, 1).replace("write out.raw v(b)", "print v(b)")
    with pytest.raises(SimulationError, match="missing"):
        run_ngspice(Run("silent", deck), tmp_path / "silent", models)


def test_missing_vector_fails(tmp_path, models):
    result = run_ngspice(Run("divider", divider_deck(3, 1)), tmp_path / "divider", models)
    with pytest.raises(SimulationError, match="no vector v\\(c\\)"):
        result.value("v(c)")


def test_vector_of_many_points_is_not_one_value():
    with pytest.raises(SimulationError, match="2 points"):
        Result("sweep", {"v(b)": [0.1, 0.2]}).value("v(b)")


# BATCHES
class Serial(Executor):
    def submit(self, function, *arguments, **keywords):
        future = Future()
        future.set_result(function(*arguments, **keywords))
        return future


class Shuffled(ThreadPoolExecutor):
    """Threads whose jobs finish in a fixed shuffled order, recorded in finished."""

    def __init__(self, count, seed):
        super().__init__(max_workers=count)
        self.delays = [0.08 * rank for rank in random.Random(seed).sample(range(count), count)]
        self.finished, self.lock, self.index = [], threading.Lock(), 0

    def submit(self, function, *arguments, **keywords):
        delay = self.delays[self.index]
        self.index += 1

        def delayed():
            time.sleep(delay)
            result = function(*arguments, **keywords)
            with self.lock:
                self.finished.append(result.key)
            return result
        return super().submit(delayed)


def test_shuffled_completion_gives_the_serial_results_by_key(tmp_path, models):
    runs = [Run(f"point{index}", divider_deck(index + 1, 2 * index + 1)) for index in range(6)]
    serial = run_batch(runs, tmp_path / "serial", models, Serial())
    shuffled_executor = Shuffled(len(runs), seed=7)
    shuffled = run_batch(runs, tmp_path / "shuffled", models, shuffled_executor)
    shuffled_executor.shutdown()
    assert shuffled_executor.finished != [run.key for run in runs]
    assert list(shuffled) == list(serial) == [run.key for run in runs]
    assert {key: result.vectors for key, result in shuffled.items()} == {key: result.vectors for key, result in serial.items()}


def test_batch_with_a_repeated_key_fails(tmp_path, models):
    runs = [Run("same", divider_deck(1, 1)), Run("same", divider_deck(2, 1))]
    with pytest.raises(SimulationError, match="share a key"):
        run_batch(runs, tmp_path, models, Serial())


def test_failed_run_stops_the_batch(tmp_path, models):
    runs = [Run("good", divider_deck(1, 1)), Run("bad", divider_deck(1, 1).replace("R2 B 0 1k", "R2 B 0 onek"))]
    with pytest.raises(SimulationError, match="run bad failed"):
        run_batch(runs, tmp_path, models, Serial())
