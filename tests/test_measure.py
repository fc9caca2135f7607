import json
import re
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


def test_clock_to_q_over_the_far_group_only():
    signals = {"clk": lambda time: ramp(time, 10e-9 - 0.05e-9, 0, VDD)}
    for bit, delay in ((12, 3.0), (13, 3.2), (14, 4.1), (15, 3.9)):
        signals[f"q{bit}"] = lambda time, delay=delay: ramp(time, (10 + delay) * 1e-9 - 0.05e-9, VDD, 0)
    table = table_of(**signals)
    assert measure.clock_to_q(table, [{"edge_ns": 10.0}], PERIOD_NS, VDD, bits=range(12, 16)) == pytest.approx(4.1, abs=0.01)
    with pytest.raises(measure.MeasureError):
        measure.clock_to_q(table, [{"edge_ns": 10.0}], PERIOD_NS, VDD, bits=range(11, 16))


def test_word_read_decodes_each_bit():
    table = table_of(**word_signals(0x5A3C))
    assert measure.word_read(table, {"edge_ns": 10.0}, PERIOD_NS, VDD) == 0x5A3C
    assert measure.word_read(table_of(**word_signals(0xC3A5)), {"edge_ns": 10.0}, PERIOD_NS, VDD) == 0xC3A5


def test_word_read_fails_on_an_undecided_bit():
    signals = word_signals(0x0001)
    signals["q7"] = lambda time: numpy.full_like(time, 0.5 * VDD)
    with pytest.raises(measure.MeasureError):
        measure.word_read(table_of(**signals), {"edge_ns": 10.0}, PERIOD_NS, VDD)


@pytest.mark.parametrize("slow_bit", [0, 1])
def test_clock_to_q_takes_the_slowest_bit(slow_bit):
    delays = {0: 3.0, 1: 3.0}
    delays[slow_bit] = 4.5
    signals = {"clk": lambda time: ramp(time, 10e-9 - 0.05e-9, 0, VDD)}
    for bit, delay in delays.items():
        signals[f"q{bit}"] = lambda time, delay=delay: ramp(time, (10 + delay) * 1e-9 - 0.05e-9, VDD, 0)
    found = measure.clock_to_q(table_of(**signals), [{"edge_ns": 10.0}], PERIOD_NS, VDD, bits=range(2))
    assert found == pytest.approx(4.5, abs=0.01)


def test_clock_to_q_fails_when_a_bit_holds():
    signals = {"clk": lambda time: ramp(time, 10e-9, 0, VDD), "q0": lambda time: numpy.zeros_like(time)}
    with pytest.raises(measure.MeasureError):
        measure.clock_to_q(table_of(**signals), [{"edge_ns": 10.0}], PERIOD_NS, VDD, bits=range(1))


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
    columns |= {f"v(xdut.xcore.xgroup3.xrecycler.{node})": numpy.full_like(time, level)
                for node, level in (("s1_gate", 0), ("s2_gate", 0), ("s2_n", VDD), ("s3_n", VDD), ("wd_gate", 0))}
    columns |= {f"v(xdut.xcore.{node})": numpy.full_like(time, level)
                for node, level in (("xgroup3.bus", 1.2), ("t1_3", 0.45), ("t2_3", 0.9), ("t3_3", 1.35))}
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
    # no write, so no word-line margin and no bus figure
    assert "order_errors = 0" in printed
    assert "wd_after_word_line_ps" not in printed and "bus_open_word_line_v" not in printed
    for drop in ("tank_t1_3", "v(xdut.xcore.xgroup3.bus)", "v(xdut.xcore.t2_3)"):
        write_standby_table(tmp_path, {(2, 0): 6.4}, drop=drop)
        assert measure.main(["measure.py", "standby"]) == 1


RECYCLER = "xdut.xgroup3.xrecycler"
SWITCHES = measure.Switches(RECYCLER, "xdut.xgroup3.bus", ("t1", "t2", "t3"))
# tank levels of the tests, VDD/4, VDD/2 and 3VDD/4
TANKS = {"t1": 0.45, "t2": 0.9, "t3": 1.35}
# a recycling write's switch pulses, in ns from the edge, with at least 0.2 ns between one switch and the next
CLEAN_GATES = {"s3_n": [(1.5, 2), (8, 8.5)], "s2_gate": [(2.5, 3), (7, 7.5)], "s2_n": [(2.5, 3), (7, 7.5)],
               "s1_gate": [(3.5, 4), (6.5, 6.8)], "wd_gate": [(4.3, 6.2)]}


@pytest.fixture
def thresholds(monkeypatch):
    """Every device at 0.4 V, and the pull-down held to 0.8 V: a 0.1 ns edge from a rail passes 0.4 V 22.2 ps into it."""
    monkeypatch.setattr(measure, "THRESHOLD_V", dict.fromkeys(measure.THRESHOLD_V, 0.4))
    monkeypatch.setattr(measure, "PULL_DOWN_HOLDS_V", 0.8)


def gate_signals(time, gates, bus=0.0):
    """An nfet gate is high inside its windows and a pfet gate (s2_n, s3_n) low; the bus and the tanks hold their levels."""
    signals = {}
    for node in ("s1_gate", "s2_gate", "wd_gate"):
        signals[f"v({RECYCLER}.{node})"] = pulses(gates.get(node, []))(time)
    for node in ("s2_n", "s3_n"):
        signals[f"v({RECYCLER}.{node})"] = VDD - pulses(gates.get(node, []))(time)
    signals["v(xdut.xgroup3.bus)"] = numpy.full_like(time, bus)
    return signals | {f"v({tank})": numpy.full_like(time, level) for tank, level in TANKS.items()}


def step_table(gates, lines=None, stop_ns=20.0, bus=0.0):
    time = numpy.linspace(0, stop_ns * 1e-9, round(stop_ns * 100) + 1)
    table = {"time": time} | gate_signals(time, gates, bus)
    for name, spans in (lines or {}).items():
        table[f"v(xdut.{name})"] = pulses(spans)(time)
    return table


def overlaps(gates, bus=0.0):
    return measure.overlap_errors(step_table(gates, bus=bus), SWITCHES)


def level_at(table, name, when_ns):
    return float(numpy.interp(when_ns * 1e-9, table["time"], table[name]))


def test_threshold_table_names_every_device():
    assert set(measure.THRESHOLD_V) == {"T1", "T2 nfet", "T2 pfet", "T3", "pull-down", "precharge", "SE"}
    # below half the lowest supply, and the pull-down's holding level above its own threshold
    assert all(0.2 <= value < 0.75 for value in measure.THRESHOLD_V.values())
    assert measure.THRESHOLD_V["pull-down"] < measure.PULL_DOWN_HOLDS_V < 1.62


def test_spans_past_interpolate_their_ends():
    time = numpy.linspace(0, 30e-9, 3001)
    signal = pulses([(10, 20)])(time)
    above = measure.spans_past(time, signal, VDD / 2)
    assert numpy.ravel(above) == pytest.approx([10.05e-9, 20.05e-9], abs=1e-14)
    # 0.1 V is 1/18 of the way along each 0.1 ns edge
    below = measure.spans_past(time, signal, 0.1, above=False)
    assert numpy.ravel(below) == pytest.approx([0, (10 + 0.1 / 18) * 1e-9, (20.1 - 0.1 / 18) * 1e-9, 30e-9], abs=1e-14)
    assert measure.merged([(5, 7), (1, 2), (2, 3), (6, 9)]) == [(1, 3), (5, 9)]


def test_device_spans_count_from_the_source():
    time = numpy.linspace(0, 30e-9, 3001)
    gate = pulses([(10, 20)])(time)
    # an nfet from ground conducts from 0.4 V, and from a 0.9 V source only from 1.3 V
    assert numpy.ravel(measure.nfet_spans(time, gate, 0.0, 0.4)) == pytest.approx([10.02222e-9, 20.07778e-9], abs=1e-14)
    assert numpy.ravel(measure.nfet_spans(time, gate, 0.9, 0.4)) == pytest.approx([10.07222e-9, 20.02778e-9], abs=1e-14)
    # a pfet from VDD conducts below 1.4 V, and from a 1.35 V source only below 0.95 V
    assert numpy.ravel(measure.pfet_spans(time, VDD - gate, VDD, 0.4)) == pytest.approx([10.02222e-9, 20.07778e-9], abs=1e-14)
    assert numpy.ravel(measure.pfet_spans(time, VDD - gate, 1.35, 0.4)) == pytest.approx([10.04722e-9, 20.05278e-9], abs=1e-14)


def test_switches_take_the_lower_or_higher_channel_node(thresholds):
    # T1 on a 1.2 V bus counts from T1 at 0.45 V, and T3 from its own 1.35 V, not from the bus
    spans = measure.switch_spans(step_table({"s1_gate": [(3.5, 4)], "s3_n": [(1.5, 2)]}, bus=1.2), SWITCHES)
    assert numpy.ravel(spans["T1"]) == pytest.approx([3.54722e-9, 4.05278e-9], abs=1e-14)
    assert numpy.ravel(spans["T3"]) == pytest.approx([1.54722e-9, 2.05278e-9], abs=1e-14)
    # on a bus at VDD, T3 counts from VDD
    spans = measure.switch_spans(step_table({"s3_n": [(1.5, 2)]}, bus=VDD), SWITCHES)
    assert numpy.ravel(spans["T3"]) == pytest.approx([1.52222e-9, 2.07778e-9], abs=1e-14)


def test_clean_steps_do_not_overlap(thresholds):
    assert overlaps(CLEAN_GATES) == []


@pytest.mark.parametrize("start, expected", [(2.06, []), (2.0, ["T2 and T3 conduct together from 2.022 to 2.053 ns"])])
def test_t2_turning_on_either_side_of_t3_turning_off(thresholds, start, expected):
    # on the grounded bus, T3 conducts until 52.8 ps after its window and T2's nfet from 22.2 ps into its own
    gates = CLEAN_GATES | {"s2_gate": [(start, 3), (7, 7.5)], "s2_n": [(start, 3), (7, 7.5)]}
    assert overlaps(gates) == expected


@pytest.mark.parametrize("node", ["s2_gate", "s2_n"])
def test_either_t2_device_conducts(thresholds, node):
    # one device of the T2 gate turned on early is enough, and the pulse pair counts once
    assert len(overlaps(CLEAN_GATES | {node: [(1.8, 3), (7, 7.5)]})) == 1
    assert len(overlaps(CLEAN_GATES | {"s2_gate": [(1.8, 3), (7, 7.5)], "s2_n": [(1.9, 3), (7, 7.5)]})) == 1


def test_pull_down_and_t1_overlap_below_half_the_supply(thresholds):
    # the pull-down falls at 6.2 ns and the up-step's T1 rises from the grounded bus at 6.23 ns
    gates = CLEAN_GATES | {"s1_gate": [(3.5, 4), (6.23, 6.6)]}
    assert overlaps(gates) == ["T1 and pull-down conduct together from 6.252 to 6.278 ns"]
    # both gates are on the off side of half the supply throughout
    table = step_table(gates)
    for when in (6.253, 6.265, 6.277):
        assert level_at(table, f"v({RECYCLER}.wd_gate)", when) < VDD / 2
        assert level_at(table, f"v({RECYCLER}.s1_gate)", when) < VDD / 2
    assert measure.switch_gap(table, SWITCHES) == pytest.approx(-25.56e-12, abs=0.5e-12)


@pytest.mark.parametrize("tight, gap_ps", [("T1 to T2", 144.4), ("T1 to pull-down", 124.4)])
def test_switch_gap_is_the_shortest_hand_over(thresholds, tight, gap_ps):
    # in the clean write, T1 off at 6.8778 ns to T2 on at 7.0222 ns is the tightest
    gates = CLEAN_GATES if tight == "T1 to T2" else CLEAN_GATES | {"s1_gate": [(3.5, 4.12), (6.5, 6.8)]}
    assert measure.switch_gap(step_table(gates), SWITCHES) == pytest.approx(gap_ps * 1e-12, abs=0.5e-12)


@pytest.mark.parametrize("start, gap_ps", [(2.06, 29.4), (2.0, -30.6)])
def test_switch_gap_goes_negative_with_an_overlap(thresholds, start, gap_ps):
    gates = CLEAN_GATES | {"s2_gate": [(start, 3), (7, 7.5)], "s2_n": [(start, 3), (7, 7.5)]}
    assert measure.switch_gap(step_table(gates), SWITCHES) == pytest.approx(gap_ps * 1e-12, abs=0.5e-12)


def test_switch_gap_without_a_hand_over(thresholds):
    assert measure.switch_gap(step_table({"wd_gate": [(4.3, 6.2)]}), SWITCHES) is None


def test_an_up_step_swapped_with_the_pull_down(thresholds):
    errors = overlaps(CLEAN_GATES | {"s1_gate": [(3.5, 4), (6.0, 6.3)]})
    assert errors == ["T1 and pull-down conduct together from 6.022 to 6.278 ns"]


def test_each_pair_of_pulses_is_one_error(thresholds):
    # the pull-down held across the whole write meets both pulses of every switch
    errors = overlaps(CLEAN_GATES | {"wd_gate": [(1.0, 9.0)]})
    assert len(errors) == 6
    assert sum("T3 and pull-down" in error for error in errors) == 2


@pytest.mark.parametrize("node", ["s2_n", "xdut.xgroup3.bus", "t2"])
def test_overlap_check_fails_without_its_nodes(thresholds, node):
    table = step_table(CLEAN_GATES)
    del table[f"v({RECYCLER}.{node})" if node == "s2_n" else f"v({node})"]
    with pytest.raises(measure.MeasureError):
        measure.overlap_errors(table, SWITCHES)


@pytest.mark.parametrize("node", ["wd_gate", "t1"])
def test_overlap_check_fails_on_a_value_that_is_not_a_number(thresholds, node):
    table = step_table(CLEAN_GATES)
    table[f"v({RECYCLER}.{node})" if node == "wd_gate" else f"v({node})"][700] = float("nan")
    with pytest.raises(measure.MeasureError):
        measure.overlap_errors(table, SWITCHES)


def precharge_table(s3_on, se, pre_off=((1, 9), (11, 14)), bus=0.0):
    return step_table({"s3_n": s3_on}, lines={"pre_n": pre_off, "se": se}, bus=bus)


def precharge_of(s3_on, se, pre_off=((1, 9), (11, 14)), bus=0.0):
    return measure.precharge_errors(precharge_table(s3_on, se, pre_off, bus), "xdut", SWITCHES, VDD, 0.0)


def test_precharge_off_through_s3_and_se(thresholds):
    assert precharge_of([(1.5, 2), (8, 8.5)], [(12.5, 13.5)]) == []


def test_precharge_on_during_s3_or_se(thresholds):
    late_s3 = precharge_of([(1.5, 2), (8.8, 9.3)], [(12.5, 13.5)])
    assert late_s3 == ["the precharge is on during the T3 switch pulse from 8.847 to 9.353 ns"]
    early_s3 = precharge_of([(0.9, 1.4), (8, 8.5)], [(12.5, 13.5)])
    assert len(early_s3) == 1 and "T3 switch" in early_s3[0]
    late_se = precharge_of([(1.5, 2), (8, 8.5)], [(12.5, 14.2)])
    assert late_se == ["the precharge is on during the SE pulse from 12.522 to 14.278 ns"]
    # one pulse across both precharge windows is one error
    assert len(precharge_of([(1.5, 13)], [])) == 1


@pytest.mark.parametrize("stop, count", [(13.9, 0), (13.97, 1)])
def test_se_falling_either_side_of_the_precharge(thresholds, stop, count):
    # SE conducts until 77.8 ps after its window, the precharge from 22.2 ps into PRE_N's fall at 14 ns
    assert len(precharge_of([(1.5, 2), (8, 8.5)], [(12.5, stop)])) == count


def test_precharge_meets_t3_below_half_the_supply(thresholds):
    # the down-step's T3 from a bus at VDD at 1.03 ns, after PRE_N rises at 1 ns, and the up-step's T3 off at 8.99 ns,
    # before PRE_N falls at 9 ns
    down = precharge_table([(1.03, 2), (8, 8.5)], [], bus=VDD)
    assert measure.precharge_errors(down, "xdut", SWITCHES, VDD, 0.0) == ["the precharge is on during the T3 switch pulse from 1.052 to 2.078 ns"]
    # PRE_N and s3_n are both on the off side of half the supply while the two conduct
    assert level_at(down, "v(xdut.pre_n)", 1.065) > VDD / 2 and level_at(down, f"v({RECYCLER}.s3_n)", 1.065) > VDD / 2
    up = precharge_table([(1.5, 2), (8, 8.99)], [])
    assert measure.precharge_errors(up, "xdut", SWITCHES, VDD, 0.0) == ["the precharge is on during the T3 switch pulse from 8.047 to 9.043 ns"]
    assert level_at(up, "v(xdut.pre_n)", 9.03) > VDD / 2


def test_se_before_the_first_clock_edge_is_left_out(thresholds):
    # an SE glitch at 0.2 ns, while the idle precharge is on, counts only when the bench's first edge comes before it
    table = precharge_table([(1.5, 2), (8, 8.5)], [(0.2, 0.3), (12.5, 13.5)], pre_off=((1, 9), (11, 14)))
    assert measure.precharge_errors(table, "xdut", SWITCHES, VDD, 0.5e-9) == []
    assert measure.precharge_errors(table, "xdut", SWITCHES, VDD, 0.0) == ["the precharge is on during the SE pulse from 0.222 to 0.378 ns"]
    assert measure.precharge_gap(table, "xdut", SWITCHES, VDD, 0.5e-9) == pytest.approx(444.4e-12, abs=0.5e-12)
    # a T3 pulse there counts all the same
    early = precharge_table([(0.2, 0.3), (1.5, 2), (8, 8.5)], [(12.5, 13.5)])
    assert len(measure.precharge_errors(early, "xdut", SWITCHES, VDD, 0.5e-9)) == 1


@pytest.mark.parametrize("s3_on, se, gap_ps", [([(1.5, 2), (8, 8.8)], [(12.5, 13.5)], 169.4),
                                               ([(1.5, 2), (8, 8.5)], [(12.5, 13.8)], 144.4),
                                               ([(1.5, 2), (8, 8.5)], [(12.5, 14.2)], -255.6)])
def test_precharge_gap_takes_the_tightest_pulse(thresholds, s3_on, se, gap_ps):
    table = precharge_table(s3_on, se)
    assert measure.precharge_gap(table, "xdut", SWITCHES, VDD, 0.0) == pytest.approx(gap_ps * 1e-12, abs=0.5e-12)


def test_precharge_gap_without_a_pulse(thresholds):
    assert measure.precharge_gap(precharge_table([], []), "xdut", SWITCHES, VDD, 0.0) is None


@pytest.mark.parametrize("node", ["pre_n", "se"])
def test_precharge_check_fails_without_its_lines(thresholds, node):
    table = precharge_table([(1.5, 2)], [])
    del table[f"v(xdut.{node})"]
    with pytest.raises(measure.MeasureError):
        measure.precharge_errors(table, "xdut", SWITCHES, VDD, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.precharge_gap(table, "xdut", SWITCHES, VDD, 0.0)


RECYCLING_LINES = {"s1": [(3, 3.5), (6.5, 7)], "wd": [(4, 6)], "wl9": [(4.5, 5.5)]}
# the word line falls from VDD to 0 in 0.1 ns and passes 0.1 V 94.4 ps after its window closes, while WD and S1
# pass half the supply 50 ps after theirs
WD_GAP_PS = 455.56
S1_GAP_PS = 955.56


def write_lines(windows):
    """Lines of consecutive writes from 0 ns, each access given by its own windows in ns from its edge."""
    spans = {}
    for index, access in enumerate(windows):
        for name, pairs in access.items():
            spans.setdefault(name, []).extend((index * PERIOD_NS + start, index * PERIOD_NS + stop) for start, stop in pairs)
    time = numpy.linspace(0, len(windows) * PERIOD_NS * 1e-9, len(windows) * 2000 + 1)
    return {"time": time} | {f"v(xdut.{name})": pulses(pairs)(time) for name, pairs in spans.items()}


def margins_of(table, accesses):
    return measure.word_line_margins(table, "xdut", accesses, 0.0, PERIOD_NS, VDD)


WRITE9 = {"kind": "write", "address": 9, "recycle": 1}
BASELINE9 = {"kind": "write", "address": 9, "recycle": 0}


def test_word_line_margins_of_a_clean_write():
    errors, wd_gap, s1_gap = margins_of(write_lines([RECYCLING_LINES]), [WRITE9])
    assert errors == []
    assert wd_gap * 1e12 == pytest.approx(WD_GAP_PS, abs=0.5)
    assert s1_gap * 1e12 == pytest.approx(S1_GAP_PS, abs=0.5)


@pytest.mark.parametrize("late_first", [True, False])
def test_word_line_margins_take_the_smallest_gap(late_first):
    late = RECYCLING_LINES | {"wl3": [(4.5, 5.8)]}
    del late["wl9"]
    accesses = [{"kind": "write", "address": 3, "recycle": 1}, WRITE9]
    windows = [late, RECYCLING_LINES | {"wl3": []}]
    if not late_first:
        accesses, windows = accesses[::-1], windows[::-1]
    errors, wd_gap, s1_gap = margins_of(write_lines(windows), accesses)
    assert errors == []
    assert wd_gap * 1e12 == pytest.approx(WD_GAP_PS - 300, abs=0.5)
    assert s1_gap * 1e12 == pytest.approx(S1_GAP_PS - 300, abs=0.5)


def test_word_line_open_when_wd_falls():
    errors, wd_gap, s1_gap = margins_of(write_lines([RECYCLING_LINES | {"wl9": [(4.5, 6.2)]}]), [WRITE9])
    assert errors == ["wl9 is above 0.1 V when WD falls in the write at 0.00 ns, -244 ps"]
    assert wd_gap * 1e12 == pytest.approx(-244.44, abs=0.5)
    assert s1_gap * 1e12 == pytest.approx(255.56, abs=0.5)


def test_s1_up_step_before_the_word_line_closes():
    errors, _, s1_gap = margins_of(write_lines([RECYCLING_LINES | {"s1": [(3, 3.5), (5.0, 5.3)]}]), [WRITE9])
    assert len(errors) == 1 and "when the S1 up-step starts" in errors[0]
    assert s1_gap * 1e12 == pytest.approx(-544.44, abs=0.5)


def test_word_line_reopening_before_wd_falls():
    table = write_lines([RECYCLING_LINES])
    table["v(xdut.wl9)"] = table["v(xdut.wl9)"] + pulses([(5.8, 5.9)], level=0.3)(table["time"])
    errors, wd_gap, _ = margins_of(table, [WRITE9])
    assert errors == []
    assert wd_gap * 1e12 == pytest.approx(83.33, abs=0.5)


def test_baseline_write_has_no_s1_gap():
    errors, wd_gap, s1_gap = margins_of(write_lines([RECYCLING_LINES | {"s1": []}]), [BASELINE9])
    assert errors == [] and s1_gap is None
    assert wd_gap * 1e12 == pytest.approx(WD_GAP_PS, abs=0.5)


def test_missing_edges_in_a_write_are_errors():
    no_up_step = margins_of(write_lines([RECYCLING_LINES | {"s1": [(3, 3.5)]}]), [WRITE9])
    assert no_up_step[0] == ["S1 has no up-step in the write at 0.00 ns"] and no_up_step[2] is None
    no_wd = margins_of(write_lines([RECYCLING_LINES | {"wd": []}]), [WRITE9])
    assert no_wd[0] == ["WD does not fall in the write at 0.00 ns"] and no_wd[1] is None
    closed = margins_of(write_lines([RECYCLING_LINES | {"wl9": []}]), [WRITE9])
    assert closed == (["wl9 does not open in the write at 0.00 ns"], None, None)
    late = margins_of(write_lines([RECYCLING_LINES | {"wl9": [(9, 10)]}]), [WRITE9])
    assert late[0] == ["wl9 opens only after WD falls in the write at 0.00 ns",
                       "wl9 opens only after the S1 up-step starts in the write at 0.00 ns"]


def test_word_line_margins_fail_on_a_bad_input():
    table = write_lines([RECYCLING_LINES])
    with pytest.raises(measure.MeasureError):
        margins_of(table, [{"kind": "write", "address": 4, "recycle": 1}])
    with pytest.raises(measure.MeasureError):
        margins_of({key: value for key, value in table.items() if key != "v(xdut.wd)"}, [WRITE9])
    with pytest.raises(measure.MeasureError):
        margins_of(table, [{"kind": "write", "recycle": 1}])
    table["v(xdut.s1)"][100] = float("nan")
    with pytest.raises(measure.MeasureError):
        margins_of(table, [WRITE9])


# the write's switch gates on a grounded bus: the pull-down lets go 55.6 ps after its window closes (0.8 V) and the
# up-step's T1 conducts 22.2 ps into its own, 661.1 and 927.8 ps after the word line passes 0.1 V at 5.594 ns
DEVICE_GATES = {"s1_gate": [(3.5, 4), (6.5, 6.8)], "wd_gate": [(4.3, 6.2)]}
WD_GATE_GAP_PS = 661.11
S1_GATE_GAP_PS = 927.78


def device_table(windows, bus=0.0):
    """write_lines, with each write's switch gates (the keys of DEVICE_GATES) taken from its windows."""
    lines = [{name: pairs for name, pairs in access.items() if name not in DEVICE_GATES} for access in windows]
    table = write_lines(lines)
    gates = {}
    for index, access in enumerate(windows):
        for node in DEVICE_GATES:
            gates.setdefault(node, []).extend((index * PERIOD_NS + start, index * PERIOD_NS + stop) for start, stop in access.get(node, []))
    return table | gate_signals(table["time"], gates, bus)


def device_margins_of(table, accesses):
    return measure.device_margins(table, "xdut", SWITCHES, accesses, 0.0, PERIOD_NS, VDD)


def test_device_margins_of_a_clean_write(thresholds):
    errors, wd_gate_gap, s1_gate_gap = device_margins_of(device_table([RECYCLING_LINES | DEVICE_GATES]), [WRITE9])
    assert errors == []
    assert wd_gate_gap * 1e12 == pytest.approx(WD_GATE_GAP_PS, abs=0.5)
    assert s1_gate_gap * 1e12 == pytest.approx(S1_GATE_GAP_PS, abs=0.5)


@pytest.mark.parametrize("late_first", [True, False])
def test_device_margins_take_the_smallest_gap(thresholds, late_first):
    late = RECYCLING_LINES | DEVICE_GATES | {"wl3": [(4.5, 5.8)]}
    del late["wl9"]
    accesses = [{"kind": "write", "address": 3, "recycle": 1}, WRITE9]
    windows = [late, RECYCLING_LINES | DEVICE_GATES | {"wl3": []}]
    if not late_first:
        accesses, windows = accesses[::-1], windows[::-1]
    errors, wd_gate_gap, s1_gate_gap = device_margins_of(device_table(windows), accesses)
    assert errors == []
    assert wd_gate_gap * 1e12 == pytest.approx(WD_GATE_GAP_PS - 300, abs=0.5)
    assert s1_gate_gap * 1e12 == pytest.approx(S1_GATE_GAP_PS - 300, abs=0.5)


def test_pull_down_lets_go_before_the_word_line_closes(thresholds):
    windows = [RECYCLING_LINES | DEVICE_GATES | {"wl9": [(4.5, 6.3)]}]
    errors, wd_gate_gap, s1_gate_gap = device_margins_of(device_table(windows), [WRITE9])
    assert errors == ["wl9 is above 0.1 V when the pull-down lets go in the write at 0.00 ns, -139 ps"]
    assert wd_gate_gap * 1e12 == pytest.approx(-138.89, abs=0.5)
    assert s1_gate_gap * 1e12 == pytest.approx(127.78, abs=0.5)


def test_t1_below_half_the_supply_before_the_word_line_closes(thresholds):
    # T1's gate rises at 5.56 ns from the grounded bus and passes 0.4 V 12.2 ps before the word line passes 0.1 V,
    # while the gate is still below half the supply
    windows = [RECYCLING_LINES | DEVICE_GATES | {"s1_gate": [(3.5, 4), (5.56, 6.8)]}]
    table = device_table(windows)
    errors, _, s1_gate_gap = device_margins_of(table, [WRITE9])
    assert errors == ["wl9 is above 0.1 V when T1 starts the up-step in the write at 0.00 ns, -12 ps"]
    assert s1_gate_gap * 1e12 == pytest.approx(-12.22, abs=0.5)
    assert level_at(table, f"v({RECYCLER}.s1_gate)", 5.594) < VDD / 2


def test_device_margins_count_from_the_bus(thresholds):
    # on a bus at 1.2 V, T1 counts from T1 at 0.45 V, so the up-step starts at 0.85 V, 25 ps later
    _, _, s1_gate_gap = device_margins_of(device_table([RECYCLING_LINES | DEVICE_GATES], bus=1.2), [WRITE9])
    assert s1_gate_gap * 1e12 == pytest.approx(S1_GATE_GAP_PS + 25, abs=0.5)


def test_missing_device_edges_in_a_write_are_errors(thresholds):
    no_up_step = device_margins_of(device_table([RECYCLING_LINES | DEVICE_GATES | {"s1_gate": [(3.5, 4)]}]), [WRITE9])
    assert no_up_step[0] == ["T1 has no up-step in the write at 0.00 ns"] and no_up_step[2] is None
    no_pull_down = device_margins_of(device_table([RECYCLING_LINES | DEVICE_GATES | {"wd_gate": []}]), [WRITE9])
    assert no_pull_down[0] == ["the pull-down does not let go in the write at 0.00 ns"] and no_pull_down[1] is None
    baseline = device_margins_of(device_table([RECYCLING_LINES | DEVICE_GATES | {"s1_gate": []}]), [BASELINE9])
    assert baseline[0] == [] and baseline[2] is None
    assert baseline[1] * 1e12 == pytest.approx(WD_GATE_GAP_PS, abs=0.5)


@pytest.mark.parametrize("damage", ["bus", "t1", "wd_gate", "nan"])
def test_device_margins_fail_on_a_bad_input(thresholds, damage):
    table = device_table([RECYCLING_LINES | DEVICE_GATES])
    if damage == "nan":
        table[f"v({RECYCLER}.s1_gate)"][1300] = float("nan")
    else:
        del table[{"bus": "v(xdut.xgroup3.bus)", "t1": "v(t1)", "wd_gate": f"v({RECYCLER}.wd_gate)"}[damage]]
    with pytest.raises(measure.MeasureError):
        device_margins_of(table, [WRITE9])


def bus_table(levels, groups=(0, 1), reads=0):
    """Writes of word 9 whose buses take the given levels only while the word line is above half the supply.

    The bus is at 1.2 V everywhere else, before the word line opens as well as on its edges.
    """
    windows = [RECYCLING_LINES] * len(levels) + [{"wl9": [(1.5, 2.5)]}] * reads
    table = write_lines(windows)
    time = table["time"] * 1e9
    for group in groups:
        bus = numpy.full_like(time, 1.2)
        for index, level in enumerate(levels):
            near = (time > index * PERIOD_NS + 4.535) & (time < index * PERIOD_NS + 5.565)
            bus[near] = level[group]
        table[f"v(xdut.xgroup{group}.bus)"] = bus
    # a group that the bench does not name
    table["v(xdut.xgroup2.bus)"] = numpy.full_like(time, 1.5)
    return table


def bus_of(table, accesses, groups=(0, 1)):
    return measure.bus_open_word_line(table, "xdut", groups, accesses, 0.0, PERIOD_NS, VDD)


@pytest.mark.parametrize("levels", [[(0.12, 0.02), (0.05, 0.3)], [(0.3, 0.05), (0.02, 0.12)]])
def test_bus_takes_the_highest_level_under_the_open_word_line(levels):
    assert bus_of(bus_table(levels), [WRITE9, WRITE9]) == pytest.approx(0.3, abs=1e-9)


def test_bus_ignores_reads_and_the_time_before_the_word_line_opens():
    # the bus is at 1.2 V while WD is on before the word line opens, and in the read while its word line is open
    table = bus_table([(0.12, 0.02)], reads=1)
    assert bus_of(table, [WRITE9, {"kind": "read", "address": 9, "recycle": 1}]) == pytest.approx(0.12, abs=1e-9)


def test_bus_fails_without_its_vectors_or_an_open_word_line():
    table = bus_table([(0.12, 0.02)])
    with pytest.raises(measure.MeasureError):
        bus_of(table, [WRITE9], groups=(0, 1, 3))
    with pytest.raises(measure.MeasureError):
        bus_of(table, [WRITE9], groups=())
    with pytest.raises(measure.MeasureError):
        bus_of(bus_table([(0.12, 0.02)]) | {"v(xdut.wl9)": numpy.zeros_like(table["time"])}, [WRITE9])
    table["v(xdut.xgroup1.bus)"][900] = float("nan")
    with pytest.raises(measure.MeasureError):
        bus_of(table, [WRITE9])


COLUMN_EDGE_NS = json.loads((Path(__file__).resolve().parent / "cases" / "column.expect.json").read_text())["first_edge_ns"]


def write_column_table(folder, write_lines_by_access, read_se=(2.5, 2.9)):
    """The column bench's table: two writes of word 9, each followed by a read, from the stimulus's first edge."""
    write = {"pre_n": [(1, 9)], "wm": [(1, 9.5)], "s3": [(1.5, 2), (8, 8.5)], "s2": [(2.5, 3), (7, 7.5)],
             "wl_en": [(4.5, 5.5)], "se": []}
    read = {"pre_n": [(1, 3.2)], "wl_en": [(1.5, 2.5)], "se": [read_se], "wl9": [(1.5, 2.5)]}
    accesses = [write | RECYCLING_LINES | write_lines_by_access[0], read, write | RECYCLING_LINES | write_lines_by_access[1], read]
    time = numpy.linspace(0, 95e-9, 9501)
    columns = {"time": time, "v(clk)": pulses([(COLUMN_EDGE_NS + 20 * cycle, COLUMN_EDGE_NS + 10 + 20 * cycle) for cycle in range(4)])(time),
               "v(cells_off_rail)": numpy.zeros_like(time)}
    spans = {name: [] for name in (*measure.ENABLES, "wl9")}
    gates = {node: [] for node in CLEAN_GATES}
    for index, access in enumerate(accesses):
        edge = COLUMN_EDGE_NS + 20 * index
        for name, pairs in access.items():
            spans[name] += [(edge + start, edge + stop) for start, stop in pairs]
        if "wd" in access:
            for node, pairs in CLEAN_GATES.items():
                gates[node] += [(edge + start, edge + stop) for start, stop in pairs]
    columns |= {f"v(xdut.{name})": pulses(pairs)(time) for name, pairs in spans.items()}
    columns |= gate_signals(time, gates)
    bus = numpy.full_like(time, 1.2)
    for edge, level in ((COLUMN_EDGE_NS, 0.04), (COLUMN_EDGE_NS + 40, 0.07)):
        bus[(time > (edge + 4.535) * 1e-9) & (time < (edge + 5.565) * 1e-9)] = level
    columns["v(xdut.xgroup3.bus)"] = bus
    numpy.savetxt(folder / "column.dat", numpy.column_stack(list(columns.values())), header=" ".join(columns), comments=" ")


@pytest.fixture
def column_run(monkeypatch, tmp_path, thresholds):
    monkeypatch.chdir(Path(__file__).resolve().parent.parent)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def test_column_prints_the_ordered_edge_figures(column_run, capsys):
    # on the 1.2 V bus, T1 counts from T1 (0.45 V) and T2 from T2 (0.9 V): T1 off at 6.853 ns to T2's pfet on at
    # 7.056 ns is the tightest hand-over, SE off to the precharge on in the read the tightest of the precharge, and the
    # up-step's T1 conducts from 0.85 V, 952.8 ps after the word line
    write_column_table(column_run, [{}, {}])
    assert measure.main(["measure.py", "column"]) == 0
    printed = capsys.readouterr().out.split("\n")
    for line in ("sequence_errors = 0", "order_errors = 0", "switch_gap_ps = 202.8", "precharge_gap_ps = 244.4",
                 f"wd_after_word_line_ps = {WD_GAP_PS:.1f}", f"wd_gate_after_word_line_ps = {WD_GATE_GAP_PS:.1f}",
                 f"s1_after_word_line_ps = {S1_GAP_PS:.1f}", f"s1_gate_after_word_line_ps = {S1_GATE_GAP_PS + 25:.1f}",
                 "bus_open_word_line_v = 0.0700"):
        assert line in printed


def test_column_counts_a_word_line_open_at_wd_fall(column_run, capsys):
    # the word line passes 0.1 V at 6.294 ns, after WD falls and after the pull-down lets go
    write_column_table(column_run, [{}, {"wl9": [(4.5, 6.2)]}])
    assert measure.main(["measure.py", "column"]) == 0
    captured = capsys.readouterr()
    printed = captured.out.split("\n")
    assert "order_errors = 2" in printed and "wd_after_word_line_ps = -244.4" in printed
    assert "wd_gate_after_word_line_ps = -38.9" in printed
    assert f"wl9 is above 0.1 V when WD falls in the write at {COLUMN_EDGE_NS + 40:.2f} ns" in captured.err
    assert f"wl9 is above 0.1 V when the pull-down lets go in the write at {COLUMN_EDGE_NS + 40:.2f} ns" in captured.err


def test_column_counts_se_on_after_the_precharge_returns(column_run, capsys):
    write_column_table(column_run, [{}, {}], read_se=(2.5, 3.4))
    assert measure.main(["measure.py", "column"]) == 0
    captured = capsys.readouterr()
    assert "order_errors = 2" in captured.out.split("\n")
    assert captured.err.count("the precharge is on during the SE pulse") == 2


@pytest.mark.parametrize("node", ["s3_n", "v(t3)", "xgroup3.bus"])
def test_column_fails_without_the_recycler_nodes(column_run, node):
    write_column_table(column_run, [{}, {}])
    path = column_run / "column.dat"
    lines = path.read_text().split("\n")
    names = lines[0].split()
    keep = [index for index, name in enumerate(names) if node not in name]
    assert len(keep) == len(names) - 1
    path.write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in lines if line.strip()) + "\n")
    assert measure.main(["measure.py", "column"]) == 1


# the power bench's energy figures in fJ an access (write, read), near those of finding R26
POWER_BLOCKS = {("vdd", "timing"): (1096.0, 1092.0), ("vdd", "decoder"): (363.0, 348.0), ("vdd", "se_driver"): (2.0, 405.0),
                ("vdd", "cells_sense"): (41.0, 291.0), ("vddb", "precharge"): (833.0, 860.0),
                ("vddb", "pre_n_driver"): (206.0, 206.0), ("vddb", "wm_driver"): (361.0, 1.0),
                ("vddb", "mux_pull_down"): (427.0, 2.0), ("vddb", "recyclers"): (785.0, 1.0)}


def power_values(blocks=POWER_BLOCKS, controller=(2050.0, 1740.0)):
    """The figures that the power deck prints, with each supply's own figure the sum of its blocks."""
    values = {}
    for (supply, block), (write, read) in blocks.items():
        values[f"e_write_{supply}_{block}_fj"], values[f"e_read_{supply}_{block}_fj"] = write, read
    for supply in ("vdd", "vddb"):
        for index, kind in enumerate(("write", "read")):
            values[f"e_{kind}_{supply}_fj"] = sum(pair[index] for (where, _), pair in blocks.items() if where == supply)
    values["e_write_vddc_fj"], values["e_read_vddc_fj"] = controller
    values["avg_uw"] = (sum(values[f"e_{kind}_{supply}_fj"] for kind in ("write", "read") for supply in ("vdd", "vddb"))
                        / (2 * PERIOD_NS))
    return values


def test_block_energies_print_the_table(capsys):
    measure.block_energies(power_values(), PERIOD_NS)
    printed = capsys.readouterr().out.split("\n")
    for line in ("timing_write_fj = 1096.0", "timing_read_fj = 1092.0", "timing_uw = 54.70", "recyclers_uw = 19.65",
                 "controller_uw = 94.75", "probe_sum_write_fj = 4114.0", "supply_write_fj = 4114.0",
                 "probe_sum_read_fj = 3206.0", "supply_read_fj = 3206.0", "probe_sum_uw = 183.00"):
        assert line in printed


@pytest.mark.parametrize("supply, block", [("vdd", "timing"), ("vddb", "precharge")])
@pytest.mark.parametrize("share, fails", [(0.004, False), (0.006, True), (-0.006, True)])
def test_a_probe_sum_off_its_supply_fails(supply, block, share, fails):
    values = power_values()
    total = values[f"e_read_{supply}_fj"]
    values[f"e_read_{supply}_{block}_fj"] += share * total
    # avg_uw follows the supplies, not the probes
    if fails:
        with pytest.raises(measure.MeasureError):
            measure.block_energies(values, PERIOD_NS)
    else:
        measure.block_energies(values, PERIOD_NS)


def test_a_probe_moved_to_the_other_supply_fails():
    # the sum over both supplies still matches, but each supply's own does not
    blocks = dict(POWER_BLOCKS)
    blocks["vdd", "precharge"] = blocks.pop(("vddb", "precharge"))
    values = power_values(blocks)
    values |= {key: value for key, value in power_values().items() if re.fullmatch(r"e_\w+_vddb?_fj", key)}
    supplies, found = measure.energies(values)
    assert len(measure.probe_mismatches(supplies, found)) == 4
    with pytest.raises(measure.MeasureError):
        measure.block_energies(values, PERIOD_NS)


def test_a_missing_probe_fails():
    values = power_values()
    del values["e_write_vdd_decoder_fj"], values["e_read_vdd_decoder_fj"]
    with pytest.raises(measure.MeasureError):
        measure.block_energies(values, PERIOD_NS)


@pytest.mark.parametrize("name", ["e_read_vddb_wm_driver_fj", "e_write_vddb_fj", "avg_uw"])
def test_a_missing_figure_fails(name):
    values = power_values()
    del values[name]
    with pytest.raises(measure.MeasureError):
        measure.block_energies(values, PERIOD_NS)


def test_a_supply_without_probes_fails():
    values = {key: value for key, value in power_values().items() if not re.fullmatch(r"e_\w+_vddb_\w+_fj", key)}
    with pytest.raises(measure.MeasureError):
        measure.energies(values)


def test_probes_off_avg_uw_fail():
    values = power_values()
    values["avg_uw"] *= 1.01
    with pytest.raises(measure.MeasureError):
        measure.block_energies(values, PERIOD_NS)


def write_power_log(folder, values, failed=()):
    lines = ["Measurements for Transient Analysis", "", "q_timing_write4     =  6.08000e-13 from=  9.50000e-08 to=  1.15000e-07"]
    lines += [f"{name:<20}=  {value:.5e}" for name, value in values.items()]
    lines += [f"{name:<20}=  failed" for name in failed]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_deck_values_reads_the_log(tmp_path):
    write_power_log(tmp_path, power_values())
    values = measure.deck_values(tmp_path / "run.log")
    assert values["e_write_vdd_timing_fj"] == pytest.approx(1096.0)
    assert values["q_timing_write4"] == pytest.approx(6.08e-13)
    write_power_log(tmp_path, power_values(), failed=["e_read_vddb_recyclers_fj"])
    with pytest.raises(measure.MeasureError):
        measure.deck_values(tmp_path / "run.log")
    with pytest.raises(measure.MeasureError):
        measure.deck_values(tmp_path / "absent.log")


@pytest.mark.parametrize("share, status", [(0, 0), (0.01, 1)])
def test_power_fails_the_run_when_the_probes_do_not_add_up(monkeypatch, tmp_path, capsys, share, status):
    monkeypatch.chdir(Path(__file__).resolve().parent.parent)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    # the table's own checks are tested above
    monkeypatch.setattr(measure, "checks", lambda *arguments: None)
    values = power_values()
    values["e_write_vdd_timing_fj"] *= 1 + share
    write_power_log(tmp_path, values)
    assert measure.main(["measure.py", "power"]) == status
    captured = capsys.readouterr()
    assert "timing_uw = " in captured.out
    assert ("the probes on VDD add up to" in captured.err) == bool(status)
