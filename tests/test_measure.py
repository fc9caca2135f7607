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


def test_margins_reads_its_own_table_with_the_column_stimulus(monkeypatch, tmp_path):
    monkeypatch.chdir(Path(__file__).resolve().parent.parent)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    (tmp_path / "column.dat").write_text(" time v(cells_off_rail)\n 0 0\n 1e-9 0\n")
    assert measure.main(["measure.py", "margins"]) == 1


def pulses(windows, level=VDD):
    """A signal that is high inside each (start, stop) window, in ns, with 0.1 ns edges."""
    def signal(time):
        total = numpy.zeros_like(time)
        for start, stop in windows:
            total += ramp(time, start * 1e-9, 0, level) - ramp(time, stop * 1e-9, 0, level)
        return total
    return signal


FIRST_EDGE_NS = 5.0
READ_WINDOWS = {"pre_n": [(1, 3)], "wl_en": [(1.5, 2.5)], "se": [(2.5, 3.5)]}
WRITE_WINDOWS = {"pre_n": [(1, 9)], "wm": [(1, 9.5)], "wd": [(4, 6)], "wl_en": [(4.5, 5.5)]}
STEP_WINDOWS = {"s3": [(1.5, 2), (8, 8.5)], "s2": [(2.5, 3), (7, 7.5)], "s1": [(3, 3.5), (6.5, 7)]}


def sequence_table(accesses, changes=None, cycles=None):
    """A clock with one edge for each access (or for cycles), and enables that follow each access by kind."""
    windows = {name: [] for name in measure.ENABLES}
    for index, access in enumerate(accesses):
        edge = FIRST_EDGE_NS + index * PERIOD_NS
        shapes = {"read": READ_WINDOWS, "write": WRITE_WINDOWS, "idle": {}}[access["kind"]]
        if access["kind"] == "write" and access["recycle"]:
            shapes = shapes | STEP_WINDOWS
        for name, spans in shapes.items():
            windows[name] += [(edge + start, edge + stop) for start, stop in spans]
    for name, spans in (changes or {}).items():
        windows[name] += spans
    cycles = cycles or len(accesses)
    clock = [(FIRST_EDGE_NS + index * PERIOD_NS, FIRST_EDGE_NS + index * PERIOD_NS + PERIOD_NS / 2) for index in range(cycles)]
    time = numpy.linspace(0, (FIRST_EDGE_NS + cycles * PERIOD_NS) * 1e-9, 20001)
    table = {"time": time, "v(clk)": pulses(clock)(time)}
    for name, spans in windows.items():
        table[f"v(xdut.{name})"] = pulses(spans)(time)
    return table


def errors_of(table, accesses):
    return measure.sequence_errors(table, "xdut", accesses, FIRST_EDGE_NS, PERIOD_NS, VDD)


WRITE = {"kind": "write", "recycle": 1}
BASELINE = {"kind": "write", "recycle": 0}
READ = {"kind": "read", "recycle": 1}


def test_expected_changes_by_access():
    assert measure.expected_changes(WRITE) == {"pre_n": 2, "wm": 2, "s1": 4, "s2": 4, "s3": 4, "wd": 2, "wl_en": 2, "se": 0}
    assert measure.expected_changes(BASELINE)["s2"] == 0
    assert measure.expected_changes(READ) == {"pre_n": 2, "wm": 0, "s1": 0, "s2": 0, "s3": 0, "wd": 0, "wl_en": 2, "se": 2}
    assert set(measure.expected_changes({"kind": "idle"}).values()) == {0}
    with pytest.raises(measure.MeasureError):
        measure.expected_changes({"kind": "refresh"})


def test_logic_levels_ignore_ringing_inside_the_hysteresis():
    signal = numpy.array([0.0, 0.85, 0.95, 0.85, 0.95, 1.8, 0.95, 0.85, 0.8, 0.0])
    assert list(measure.logic_levels(signal, VDD)) == [0, 0, 0, 0, 0, 1, 1, 1, 0, 0]
    assert list(measure.logic_levels(numpy.array([1.0, 0.5]), VDD)) == [1, 0]


def test_rising_edges_at_half_the_supply():
    time = numpy.linspace(0, 40e-9, 4001)
    clock = pulses([(10, 20), (30, 35)])(time)
    assert measure.rising_edges(time, clock, VDD) == pytest.approx([10.05e-9, 30.05e-9], abs=1e-12)


def test_a_clean_sequence_has_no_error():
    accesses = [WRITE, BASELINE, READ, {"kind": "idle"}, WRITE]
    assert errors_of(sequence_table(accesses), accesses) == (0, [])


def test_extra_edges_without_an_access_are_idle():
    table = sequence_table([READ], cycles=3)
    assert errors_of(table, [READ]) == (0, [])
    late = sequence_table([READ], changes={"se": [(48, 49)]}, cycles=3)
    count, errors = errors_of(late, [READ])
    assert count == 1 and "idle" in errors[0]


def test_step_pulses_count_against_the_mode():
    # a baseline write that steps, and a recycling write that does not
    assert errors_of(sequence_table([WRITE]), [BASELINE])[0] == 3
    assert errors_of(sequence_table([BASELINE]), [WRITE])[0] == 3


def test_an_extra_or_missing_pulse_is_one_error():
    extra = sequence_table([WRITE], changes={"s2": [(15, 15.3)]})
    count, errors = errors_of(extra, [WRITE])
    assert count == 1 and "s2 changes 6 times" in errors[0]
    read_as_write = sequence_table([READ])
    assert errors_of(read_as_write, [WRITE])[0] == 6


def test_an_enable_high_at_the_clock_edge():
    # wm held across the next edge: high there, one change short in the first access and one over in the second
    table = sequence_table([WRITE, WRITE], changes={"wm": [(24.8, 25.5)]})
    count, errors = errors_of(table, [WRITE, WRITE])
    assert any("wm is high at the clock edge at 25.05 ns" in error for error in errors)
    assert count == 3


def test_ringing_on_an_enable_is_not_counted():
    table = sequence_table([READ])
    table["v(xdut.se)"] = table["v(xdut.se)"] + pulses([(12, 12.5)], level=0.08)(table["time"])
    assert errors_of(table, [READ]) == (0, [])


def test_sequence_check_fails_without_its_inputs():
    table = sequence_table([READ])
    with pytest.raises(measure.MeasureError):
        errors_of({key: value for key, value in table.items() if key != "v(xdut.wd)"}, [READ])
    with pytest.raises(measure.MeasureError):
        errors_of(table | {"v(clk)": numpy.zeros_like(table["time"])}, [READ])
    with pytest.raises(measure.MeasureError):
        errors_of(table, [READ, READ])


def count_table(levels):
    time = numpy.arange(len(levels)) * 1e-9
    return {"time": time, "v(cells_off_rail)": numpy.array(levels, dtype=float)}


def test_cells_not_at_rail_at_the_window():
    table = count_table([512, 12, 0, 0, 3, 3])
    assert measure.cells_not_at_rail(table, 2.5e-9) == 0
    assert measure.cells_not_at_rail(table, 4.0e-9) == 3
    assert measure.cells_not_at_rail(table, 1.0e-9) == 12
    # caught between samples, a cell that crosses a limit counts
    assert measure.cells_not_at_rail(table, 3.5e-9) == 2


@pytest.mark.parametrize("levels, when", [([0, float("nan"), 0], 1e-9), ([0, -2, 0], 1e-9), ([0, 0, 0], 5e-9)])
def test_cells_not_at_rail_rejects_a_bad_count(levels, when):
    with pytest.raises(measure.MeasureError):
        measure.cells_not_at_rail(count_table(levels), when)


def test_cells_not_at_rail_needs_its_vector():
    with pytest.raises(measure.MeasureError):
        measure.cells_not_at_rail({"time": numpy.arange(3) * 1e-9}, 1e-9)


def tank_table(currents, window=(40.0, 60.0)):
    """Tank currents, in nA, that hold inside the window and are reversed and ten times larger outside it."""
    time = numpy.linspace(0, 100e-9, 1001)
    inside = (time >= window[0] * 1e-9) & (time <= window[1] * 1e-9)
    table = {"time": time, "stopped_window": inside.astype(float)}
    for rail in (1, 2, 3):
        for group in range(4):
            level = currents.get((rail, group), 0.0) * 1e-9
            table[f"tank_t{rail}_{group}"] = numpy.where(inside, level, -10 * level - 1e-9)
    return table


def test_tank_currents_inside_the_window():
    currents = measure.tank_currents(tank_table({(1, 0): -0.02, (2, 1): 6.4, (2, 3): -1.5, (3, 2): 1.5}))
    assert currents[2, 1] == pytest.approx(6.4, rel=1e-3)
    assert currents[1, 0] == pytest.approx(-0.02, rel=1e-3)
    assert currents[3, 0] == pytest.approx(0, abs=1e-6)
    assert measure.largest_by_rail(currents) == pytest.approx({1: -0.02, 2: 6.4, 3: 1.5}, rel=1e-3)


def test_tank_currents_average_over_time():
    table = tank_table({})
    inside = table["stopped_window"] == 1
    table["tank_t2_0"][inside] = numpy.linspace(2e-9, 6e-9, numpy.count_nonzero(inside))
    assert measure.tank_currents(table)[2, 0] == pytest.approx(4.0, rel=1e-6)


@pytest.mark.parametrize("damage", ["missing", "nan", "empty", "split", "half"])
def test_tank_currents_reject_a_bad_table(damage):
    table = tank_table({(2, 1): 6.4})
    window = table["stopped_window"]
    if damage == "missing":
        del table["tank_t3_2"]
    elif damage == "nan":
        table["tank_t2_1"][500] = float("nan")
    elif damage == "empty":
        window[:] = 0
    elif damage == "split":
        window[450] = 0
    else:
        window[window == 1] = 0.5
    with pytest.raises(measure.MeasureError):
        measure.tank_currents(table)


def write_standby_table(folder, currents, drop=None):
    time = numpy.linspace(0, 700e-9, 7001)
    columns = {"time": time, "v(clk)": pulses([(500 + 20 * cycle, 510 + 20 * cycle) for cycle in range(10)])(time)}
    columns |= {f"v(xdut.xcore.{name})": numpy.zeros_like(time) for name in measure.ENABLES}
    columns["v(cells_off_rail)"] = numpy.zeros_like(time)
    inside = (time >= 450e-9) & (time <= 500e-9)
    columns["stopped_window"] = inside.astype(float)
    for rail in (1, 2, 3):
        for group in range(4):
            columns[f"tank_t{rail}_{group}"] = numpy.where(inside, currents.get((rail, group), 0.0) * 1e-9, 1e-6)
    columns.pop(drop, None)
    numpy.savetxt(folder / "standby.dat", numpy.column_stack(list(columns.values())), header=" ".join(columns), comments=" ")


def test_standby_prints_the_tank_currents(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(Path(__file__).resolve().parent.parent)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.98")
    write_standby_table(tmp_path, {(2, 0): 6.4, (2, 2): -7.0, (3, 1): 1.5})
    assert measure.main(["measure.py", "standby"]) == 0
    printed = capsys.readouterr().out
    assert "tank_t2_idle_na = -7.00000" in printed
    assert "tank_t2_0_idle_na = 6.40000" in printed
    assert "tank_t3_idle_na = 1.50000" in printed
    assert "tank_idle_max_na = 7.00000" in printed
    write_standby_table(tmp_path, {(2, 0): 6.4}, drop="tank_t1_3")
    assert measure.main(["measure.py", "standby"]) == 1
