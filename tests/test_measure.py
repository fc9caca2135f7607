import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

VDD = 1.8
PERIOD_NS = 20.0


def ramp(time, start, level_from, level_to, width=0.1e-9):
    share = numpy.clip((time - start) / width, 0, 1)
    return level_from + (level_to - level_from) * share


def table_of(**signals):
    time = numpy.linspace(0, 60e-9, 6001)
    return {"time": time} | {f"v({name})": signal(time) for name, signal in signals.items()}


def test_table_round_trip(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(q0) v(clk)\n 0 0 1.8\n 1e-9 1.8 0\n")
    table = measure.read_table(path)
    assert list(table) == ["time", "v(q0)", "v(clk)"]
    assert table["v(q0)"][1] == 1.8


@pytest.mark.parametrize("text", ["", "0 1 2\n", " time v(q0)\n 0 x\n", " time v(q0)\n 0 1\n 1e-9\n", " time v(q0)\n 1 0\n 0 1\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.dat")


def word_signals(word, bits=16):
    return {f"q{bit}": (lambda time, level=VDD * (word >> bit & 1): numpy.full_like(time, level)) for bit in range(bits)}


def test_bit_errors_counts_each_wrong_bit():
    table = table_of(**word_signals(0x5A5A))
    reads = [{"cycle": 1, "edge_ns": 10.0, "word": 0x5A5A}, {"cycle": 2, "edge_ns": 30.0, "word": 0x5A5B ^ 0x8000}]
    assert measure.bit_errors(table, reads, PERIOD_NS, VDD) == 2


def test_bit_errors_counts_undecided_level():
    signals = word_signals(0x0001)
    signals["q0"] = lambda time: numpy.full_like(time, 0.5 * VDD)
    assert measure.bit_errors(table_of(**signals), [{"cycle": 1, "edge_ns": 10.0, "word": 0x0001}], PERIOD_NS, VDD) == 1


def test_bit_errors_samples_before_the_next_edge():
    signals = word_signals(0)
    signals["q3"] = lambda time: ramp(time, 29.0e-9, 0, VDD)
    table = table_of(**signals)
    assert measure.bit_errors(table, [{"cycle": 1, "edge_ns": 10.0, "word": 0x0008}], PERIOD_NS, VDD) == 0
    assert measure.bit_errors(table, [{"cycle": 1, "edge_ns": 5.0, "word": 0x0008}], PERIOD_NS, VDD) == 1


def test_bit_errors_needs_an_expected_word():
    with pytest.raises(measure.MeasureError):
        measure.bit_errors(table_of(**word_signals(0)), [{"cycle": 1, "edge_ns": 10.0, "word": None}], PERIOD_NS, VDD)


@pytest.mark.parametrize("slow_bit", [0, 1])
def test_clock_to_q_takes_the_slowest_bit(slow_bit):
    delays = {0: 3.0, 1: 3.0}
    delays[slow_bit] = 4.5
    signals = {"clk": lambda time: ramp(time, 10e-9 - 0.05e-9, 0, VDD)}
    for bit, delay in delays.items():
        signals[f"q{bit}"] = lambda time, delay=delay: ramp(time, (10 + delay) * 1e-9 - 0.05e-9, VDD, 0)
    found = measure.clock_to_q(table_of(**signals), [{"edge_ns": 10.0}], PERIOD_NS, VDD, bits=2)
    assert found == pytest.approx(4.5, abs=0.01)


def test_clock_to_q_fails_when_a_bit_holds():
    signals = {"clk": lambda time: ramp(time, 10e-9, 0, VDD), "q0": lambda time: numpy.zeros_like(time)}
    with pytest.raises(measure.MeasureError):
        measure.clock_to_q(table_of(**signals), [{"edge_ns": 10.0}], PERIOD_NS, VDD, bits=1)


def test_highest_while_looks_only_inside_the_enable():
    signals = {"wd": lambda time: numpy.where((time > 20e-9) & (time < 30e-9), VDD, 0.0),
               "bus": lambda time: numpy.where(time < 10e-9, VDD, numpy.where(time < 25e-9, 0.3, 0.1))}
    assert measure.highest_while(table_of(**signals), ["bus"], ["wd"], VDD) == pytest.approx(0.3)


def test_highest_while_needs_every_enable():
    signals = {"wd": lambda time: numpy.where((time > 20e-9) & (time < 30e-9), VDD, 0.0),
               "wl": lambda time: numpy.where((time > 26e-9) & (time < 28e-9), VDD, 0.0),
               "bus": lambda time: numpy.where(time < 25e-9, 0.5, 0.05)}
    assert measure.highest_while(table_of(**signals), ["bus"], ["wd", "wl"], VDD) == pytest.approx(0.05)
    assert measure.highest_while(table_of(**signals), ["bus"], ["wl", "wd"], VDD) == pytest.approx(0.05)


def test_highest_while_fails_without_an_enable():
    signals = {"wd": lambda time: numpy.zeros_like(time), "bus": lambda time: numpy.zeros_like(time)}
    with pytest.raises(measure.MeasureError):
        measure.highest_while(table_of(**signals), ["bus"], ["wd"], VDD)


def test_cli_fails_without_its_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["measure.py", "macro"]) == 1
    assert measure.main(["measure.py", "nokit"]) == 2
