import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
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


def test_nodesets_hold_each_bit_in_its_cell():
    lines = gen_stimulus.nodesets([0x8001] + [0] * 15, gen_stimulus.macro_cells)
    assert ".nodeset v(xdut.xcore.xgroup0.xcell_r0_c0.q)={vdd} v(xdut.xcore.xgroup0.xcell_r0_c0.qb)=0" in lines
    assert ".nodeset v(xdut.xcore.xgroup3.xcell_r0_c3.q)={vdd} v(xdut.xcore.xgroup3.xcell_r0_c3.qb)=0" in lines
    assert ".nodeset v(xdut.xcore.xgroup0.xcell_r0_c1.q)=0 v(xdut.xcore.xgroup0.xcell_r0_c1.qb)={vdd}" in lines
    assert len(gen_stimulus.nodesets([0] * 16, gen_stimulus.slice_cells)) == 64
