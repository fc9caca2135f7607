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
