import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import gen_netlists  # noqa: E402
import gen_stimulus  # noqa: E402


def test_macro_reads_return_each_pattern():
    pins, expect = gen_stimulus.waveforms(gen_stimulus.macro(), len(gen_stimulus.macro()))
    words = [read["word"] for read in expect]
    assert len(words) == 48
    assert words[:2] == [0x5555, 0xAAAA]
    assert words[16:18] == [0xAAAA, 0x5555]
    assert words[32:] == [1 << word for word in range(16)]


def test_inputs_change_half_a_period_before_their_edge():
    pins, expect = gen_stimulus.waveforms([gen_stimulus.Access("write", 5, 0x0001)], 1)
    edge = gen_stimulus.FIRST_EDGE_NS
    assert (edge, 0) in pins["CLK"].points and (edge + gen_stimulus.EDGE_NS, 1) in pins["CLK"].points
    change = edge - gen_stimulus.PERIOD_NS / 2
    assert (change + gen_stimulus.EDGE_NS, 1) in pins["A0"].points
    assert (change + gen_stimulus.EDGE_NS, 1) in pins["A2"].points
    assert all(level == 0 for _, level in pins["A1"].points)
    assert (change + gen_stimulus.EDGE_NS, 1) in pins["WE"].points


def test_a_read_expects_the_last_word_written():
    accesses = [gen_stimulus.Access("write", 3, 0x1234), gen_stimulus.Access("write", 3, 0xBEEF), gen_stimulus.Access("read", 3),
                gen_stimulus.Access("read", 4)]
    _, expect = gen_stimulus.waveforms(accesses, len(accesses))
    assert expect[0]["word"] == 0xBEEF
    assert expect[1]["word"] == gen_stimulus.initial_words()[4]


def test_initial_state_sets_both_nodes_of_each_cell():
    lines = gen_stimulus.initial_state([0x8001] + [0] * 15, gen_stimulus.macro_cells)
    assert ".ic v(xdut.xcore.xgroup0.xcell_r0_c0.q)={vdd} v(xdut.xcore.xgroup0.xcell_r0_c0.qb)=0" in lines
    assert ".ic v(xdut.xcore.xgroup3.xcell_r0_c3.q)={vdd} v(xdut.xcore.xgroup3.xcell_r0_c3.qb)=0" in lines
    assert ".ic v(xdut.xcore.xgroup0.xcell_r0_c1.q)=0 v(xdut.xcore.xgroup0.xcell_r0_c1.qb)={vdd}" in lines
    assert ".ic v(xdut.xcore.xgroup0.xcell_r1_c0.q)=0 v(xdut.xcore.xgroup0.xcell_r1_c0.qb)={vdd}" in lines
    cells = [line for line in lines if ".xcell_" in line]
    assert len(cells) == 256 and not any(".nodeset" in line for line in lines)
    assert len([line for line in gen_stimulus.initial_state([0] * 16, gen_stimulus.slice_cells) if ".xcell_" in line]) == 64


def test_initial_state_sets_every_idle_high_recycler_driver():
    for cells, groups in ((gen_stimulus.macro_cells, range(4)), (gen_stimulus.slice_cells, [3])):
        lines = [line for line in gen_stimulus.initial_state([0] * 16, cells) if ".xrecycler." in line]
        assert len(lines) == len(groups)
        for line, group in zip(lines, groups):
            for node in ("s1_n", "s2_n", "s3_n", "wd_n"):
                assert f"v({cells(group)}.xrecycler.{node})={{vdd}}" in line


def test_the_slice_benches_address_only_the_rows_that_the_slice_drives():
    for bench in (gen_stimulus.column, gen_stimulus.read, gen_stimulus.startup):
        assert {access.address for access in bench()} <= set(gen_netlists.SLICE_ROWS), bench.__name__


def counted(lines, levels, vdd=1.8):
    """Evaluates the rail counter's expression with each node at the given level (a rail unless listed)."""
    expression = " ".join(line.removeprefix("+ ") for line in lines).split(" v=", 1)[1]
    names = set(re.findall(r"v\(([^)]+)\)", expression))
    values = {name: levels.get(name, vdd if name.endswith(".q") else 0.0) for name in names}
    return eval(re.sub(r"v\(([^)]+)\)", lambda match: repr(values[match.group(1)]), expression), {"vdd": vdd, "max": max})


def test_rail_counter_counts_each_cell_once():
    lines = gen_stimulus.rail_counter(gen_stimulus.macro_cells)
    assert lines[0].startswith("bcells_off_rail cells_off_rail 0 v=") and len(lines) == 256
    cell = "xdut.xcore.xgroup2.xcell_r7_c1"
    other = "xdut.xcore.xgroup0.xcell_r15_c3"
    assert counted(lines, {}) == 0
    assert counted(lines, {f"{cell}.q": 0.9}) == 1
    assert counted(lines, {f"{cell}.q": 0.9, f"{cell}.qb": 0.9}) == 1
    assert counted(lines, {f"{cell}.qb": 0.9, f"{other}.q": 0.3}) == 2


def test_rail_counter_limits_are_ten_percent_of_the_supply():
    lines = gen_stimulus.rail_counter(gen_stimulus.slice_cells)
    cell = "xdut.xgroup3.xcell_r0_c0"
    assert len(lines) == 64
    assert counted(lines, {f"{cell}.q": 0.17}) == 0
    assert counted(lines, {f"{cell}.q": 0.19}) == 1
    assert counted(lines, {f"{cell}.qb": 1.63}) == 0
    assert counted(lines, {f"{cell}.qb": 1.61}) == 1


def test_macro_writes_the_inverse_in_the_baseline():
    accesses = gen_stimulus.macro()
    writes = [access for access in accesses if access.kind == "write"]
    assert [access.recycle for access in writes] == [1] * 16 + [0] * 16 + [1] * 16
    assert writes[16].data == 0xAAAA and writes[17].data == 0x5555


def test_every_bench_judges_its_start_state_at_a_clock_edge():
    for path in sorted(Path(__file__).resolve().parent.joinpath("cases").glob("*.expect.json")):
        record = json.loads(path.read_text())
        start = record["start_state_ns"]
        assert start < record["stop_ns"], path.name
        if record["accesses"]:
            assert (start - record["first_edge_ns"]) % record["period_ns"] == 0, path.name


def window_activity(accesses, first, count):
    """Cell flips and data and address input toggles of the writes first to first + count - 1, replayed from power-up."""
    memory = dict(enumerate(gen_stimulus.initial_words()))
    previous = None
    flips = toggles = 0
    for index, access in enumerate(accesses[:first + count]):
        if index >= first:
            flips += bin(memory[access.address] ^ access.data).count("1")
            toggles += bin(previous.data ^ access.data).count("1") + bin(previous.address ^ access.address).count("1")
        memory[access.address] = access.data
        previous = access
    return flips, toggles


def test_energy_windows_flip_the_same_cells_and_toggle_the_same_inputs():
    accesses = gen_stimulus.energy()
    assert [access.recycle for access in accesses] == [1] * 16 + [0] * 16
    assert all(access.kind == "write" for access in accesses)
    recycle, baseline = window_activity(accesses, 8, 8), window_activity(accesses, 24, 8)
    assert recycle == baseline and recycle[0] > 0
    assert [(a.address, a.data) for a in accesses[8:16]] == [(a.address, a.data) for a in accesses[24:32]]


def deck_stimulus(deck):
    """The stimulus that a bench deck includes, and whether its .tran starts with uic."""
    text = deck.read_text()
    stimulus = re.search(r"(?m)^\.include \.\./tests/cases/(\w+)\.stim\.sp$", text)
    tran = re.search(r"(?m)^\.tran .*$", text)
    return stimulus and stimulus.group(1), bool(tran and re.search(r"\buic\b", tran.group(0)))


def test_every_uic_bench_starts_each_bus_at_vdd():
    root = Path(__file__).resolve().parent.parent
    assert re.search(r"(?m)^xmux0 \S+ \S+ BUS ", (root / "cells/tayro_group.sp").read_text())
    benches = [deck_stimulus(deck) for deck in sorted((root / "benches").glob("*.sp"))]
    benches = [(name, uic) for name, uic in benches if name]
    assert {name for name, uic in benches if not uic} == {"standby"}
    assert len(benches) >= 8
    for name, uic in benches:
        text = (root / "tests/cases" / f"{name}.stim.sp").read_text()
        groups = set(re.findall(r"(?m)^\.ic v\((\S+)\.xcell_r0_c0\.q\)", text))
        buses = set(re.findall(r"v\((\S+)\.bus\)=\{vdd\}", text))
        assert groups, name
        assert buses == (groups if uic else set()), name


def first_access_levels(access):
    levels = {"EN": 1, "WE": int(access.kind == "write"), "RCY_EN": access.recycle}
    levels.update({f"A{bit}": access.address >> bit & 1 for bit in range(4)})
    if access.kind == "write":
        levels.update({f"D{bit}": access.data >> bit & 1 for bit in range(gen_stimulus.BITS)})
    return levels


def level_at(waveform, time):
    return [level for point, level in waveform.points if point <= time][-1]


def test_the_lead_in_releases_reset_and_sets_inputs_before_the_first_edge():
    cases = Path(__file__).resolve().parent / "cases"
    benches = (gen_stimulus.macro, gen_stimulus.energy, gen_stimulus.power, gen_stimulus.demo, gen_stimulus.column,
               gen_stimulus.read, gen_stimulus.startup)
    release = gen_stimulus.RESET_RELEASE_NS + gen_stimulus.EDGE_NS
    for bench in benches:
        accesses = bench()
        first_edge = json.loads((cases / f"{bench.__name__}.expect.json").read_text())["first_edge_ns"]
        pins, _ = gen_stimulus.waveforms(accesses, len(accesses), first_edge)
        # reset is low from the start and high a nanosecond before the first edge, and the clock stays low
        assert pins["RST_N"].points == [(0.0, 0), (gen_stimulus.RESET_RELEASE_NS, 0), (release, 1)], bench.__name__
        assert release <= first_edge - 1.0, bench.__name__
        assert all(level == 0 for time, level in pins["CLK"].points if time <= first_edge), bench.__name__
        for pin, level in first_access_levels(accesses[0]).items():
            changes = [time for time, _ in pins[pin].points[1:] if time <= first_edge]
            assert all(gen_stimulus.RESET_RELEASE_NS <= time <= first_edge - 1.0 for time in changes), (bench.__name__, pin)
            assert level_at(pins[pin], first_edge) == level, (bench.__name__, pin)
    assert gen_stimulus.SLICE_FIRST_EDGE_NS < gen_stimulus.FIRST_EDGE_NS


def test_the_first_inputs_wait_for_the_reset_release_when_the_lead_in_is_short():
    pins, _ = gen_stimulus.waveforms([gen_stimulus.Access("write", 5, 0x0001), gen_stimulus.Access("read", 5)], 2, 5.0)
    release = gen_stimulus.RESET_RELEASE_NS
    assert pins["EN"].points[1:3] == [(release, 0), (release + gen_stimulus.EDGE_NS, 1)]
    assert (5.0 + gen_stimulus.PERIOD_NS / 2, 1) in pins["WE"].points


def test_standby_windows_lie_inside_the_run_in_order():
    cases = Path(__file__).resolve().parent / "cases"
    text = (cases / "standby.stim.sp").read_text()
    record = json.loads((cases / "standby.expect.json").read_text())
    params = {name: float(value) for name, value in re.findall(r"\b(t_\w+)=([\d.]+)n", text)}
    clock = re.search(r"(?m)^vCLK CLK_src 0 pwl\((.*)\)$", text).group(1).split()
    points = [(float(clock[index].rstrip("n")), clock[index + 1]) for index in range(0, len(clock), 2)]
    rises = [time for (time, level), (_, following) in zip(points, points[1:]) if level == "0" and following != "0"]
    period = gen_stimulus.PERIOD_NS
    assert 0 < params["t_stopped_start"] < params["t_stopped_stop"] <= rises[0]
    assert rises[0] < params["t_running_start"] < params["t_running_stop"] <= params["t_stop"] == record["stop_ns"]
    assert record["start_state_ns"] == params["t_stopped_start"] and record["accesses"] == []
    # the running window leaves out the clock's first cycle and spans whole cycles, each from a rising edge
    assert params["t_running_start"] - rises[0] >= period and params["t_running_start"] in rises
    assert (params["t_running_stop"] - params["t_running_start"]) % period == 0
    assert (gen_stimulus.STANDBY_STOPPED_NS, (params["t_running_start"], params["t_running_stop"])) == gen_stimulus.standby_windows()
