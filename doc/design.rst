Design notes
============

These notes cover every block as built, the places where it departs from the plan, and the figures that led to its sizes. Every figure here comes from schematic simulation in ngspice with the kit's models. No block of the project's own is drawn yet. The controller's kit cells, and the benches' input buffers and Q loads, simulate from the kit's layouts of those cells, extracted with their junctions and layout capacitance (``signoff/tayro.toml``); runs on designs up to commit 9161a01 used the kit's schematic netlists of those cells, and the figures from them name their design or commit. The block figures (cell trip points and noise margins, switch settling, sense amplifier offset, tap spacing, word-line edges) come from scratch decks run on each block while it was sized, with ideal enables where the block's neighbours were not yet in place; those decks are not committed. The whole-circuit figures are those of the README, from the committed benches.

Composition
-----------

``tayro_macro`` has exactly the plan's pins. It holds one instance of ``tayro_core``, which is the composition of the controller netlist, ``tayro_timing``, ``tayro_drivers``, ``tayro_row_decoder`` and four ``tayro_group`` instances. The core brings VDDB out as four pins so that the energy bench can measure each part of the write energy on its own source.

.. list-table::
   :header-rows: 1

   * - Core pin
     - Feeds
     - Energy part
   * - VDDBL
     - precharge devices (bit-line and bus charge)
     - L
   * - VDDBP
     - PRE_N line driver
     - P
   * - VDDBW
     - column mux selects, WM and WD line drivers, the pull-down's local driver
     - W
   * - VDDBR
     - S1 to S3 line drivers and the recycler's local step drivers
     - R

The macro ties all four to VDDB. ``tayro_slice`` is the critical slice of the column, read and start-up benches. It holds the far group with the decoder, timing chain and line drivers, and ``tayro_ctrl_slice``, the controller netlist without the data registers of the three nearer groups. Stand-ins take the place of the nearer groups on every line that the groups share:

* each word line carries the access devices of the twelve nearer columns, drains on precharged bit lines and sources half at VSS and half at VDD, and three groups' word-line wire;
* PRE_N, WM, SE, WD and S1 to S3 carry the input devices of the nearer groups' precharge, mux, sense amplifiers and recyclers, with their channels tied to their supply, and three groups' wire.

Equal stand-in devices are merged into one of their summed width, so the slice has 46 stand-in transistors where the nearer groups have 1,680. The controller netlist of the slice is written by ``scripts/ctrl_netlist.py --drop`` from the same Yosys netlist as the macro's. It leaves out every cell that serves only the dropped ports (D0 to D11 and DQ0 to DQ11), and keeps the input stages of the removed registers as a load on the gated clock and RST_N, so the chain starts as it does in the macro.

The slice's decoder (``tayro_row_decoder_slice``, written by ``scripts/gen_netlists.py`` from the decoder netlist) drives only the rows that the slice's benches address: word 9 (column and margins benches) and words 0 and 15 (read and start-up benches). Every other row keeps its NOR, whose three series pfets and three pull-downs load the predecoded lines and the enable as in the macro, and loses the two inverters that drive its word line; the group's word lines of those rows are tied to VSS, where their drivers hold them in the macro, and carry no stand-in. A first cut that merged those NORs into tied-channel devices put the enable pfets' whole gate capacitance on the enable line, where the real ones sit in a stack that is off, and made the word line fall about 140 ps later than in the macro (WD after the word line 60 to 120 ps against about 230 ps, 14 mismatch samples at ss, -40 C), so it was not taken. A pytest checks that the stimuli of the slice's benches address no other row. The slice has 1,782 transistors against 3,824 in the macro's core (controller 728 against 1,058, the far group 560, chain 272, decoder 150 against 202, drivers 52).

The read bench ran on the whole macro before, and each of its ten runs spent about 3.5 minutes of its 6 to 8 setting up the kit's models for every device. In the schematic every group sees the same lines and loads, so the far group's Q12 to Q15 give the macro's access time. When the two were compared at tt, with the kit cells' schematic netlists and one inv_1 on each Q, the slice gave a clock to Q of 3.530 ns at -40 C and 3.375 ns at 85 C against 3.510 and 3.359 ns for the whole macro (``signoff sim`` of both read decks at tt), 20 ps slower, in 100 s a run against about 7 minutes. With the kit cells extracted and an inv_1 and 20 fF on each Q, the slice gives 4.095 ns at -40 C and 3.960 ns at 85 C at tt, and 6.858 ns at ss, 1.62 V, -40 C, the worst of the ten points (.ci/run of commit f294fb4); the whole macro's read deck was not rerun. Once the group is extracted, the slice holds it at the far end of the word line.

The slice's edges were compared with the whole macro's at tt, ss and ff on the design of commit 739d3d9, with the kit cells' schematic netlists, taking each edge from its own access's clock edge: the column bench's run without mismatch at each corner's supply and temperature (``signoff sim``, schematic, uic start) against the macro bench's run of the .ci/run of commit 739d3d9, over the 24 edges of PRE_N, WM, S1 to S3, WD, WL_EN, the word line and the far group's switch and pull-down gates in a recycling write of word 9, and the 8 edges of PRE_N, WL_EN, SE and the word line in a read of word 9. Against the macro's writes and reads, which come after other accesses, the column bench's second write and read lie -8.9 to +39.0 ps from the macro's at tt, +4.4 to +48.4 ps at ss and -0.9 to +29.0 ps at ff, so the slice is up to 48 ps late, and a margin between two edges judged on the slice lies within about 48 ps of the macro's (the spread of the offsets at tt). The column bench's first write, the first access after the uic start, runs slower: its edges lie +2.3 to +143.2 ps from the macro's at tt, +48.2 to +287.4 ps at ss and -4.8 to +132.8 ps at ff, growing along the write, so the chain runs about 1.5% slow in the first access after the start. The benches take the least margin over their writes, which the second write sets. An earlier comparison at tt on the design of commit a8e31aa, with the column bench's accesses run on both circuits, gave -7 to +45 ps over 61 edges.

The power bench runs ``tayro_macro_probed`` (``cells/tayro_probed.sp``, included by that bench alone), the macro with a zero-volt source between the core's supply and each block's supply pin: the timing chain, the row decoder with its word-line drivers, each line driver of ``tayro_drivers`` (PRE_N, WM, S1 to S3 and WD on VDDB, WL_EN, SE and AQ0 to AQ3 on VDD, each on a pin of its own in ``tayro_drivers_probed``) and the groups' four pins, which the four groups share. The group's pins separate its parts only in part, so those probes are named after all that each pin feeds: VDD the cells and sense amplifiers, VDDBL the precharge, VDDBW the muxes with the recyclers' pull-down drivers and bus clamp wells, and VDDBR the recyclers' step drivers and switch wells. The controller stays on VDDC. The deck prints each probe's energy per write and per read over the same cycles as the supplies', and ``benches/measure.py`` prints the table with each block's power and fails the run when the probes on VDD or on VDDB add up to more than 0.5% off that supply's own figure, or their power to more than 0.5% off avg_uw. ``tests/test_generated.py`` checks that the probed core is the core with the probes taken out.

The group, macro, slice and probed netlists are typed out by ``scripts/gen_netlists.py``, and the timing chain and row decoder by ``scripts/gen_periphery.py``. Wire loads are estimated at 0.2 fF per um: bit lines 45 um, a quarter of each 90 um word line and of each 70 um control line in every group, and 10 um of each step line. The four recyclers sit together beside the line drivers, so every group carries the bus of the far group, 85 um.

Timing
------

The timing chain keeps the 25 taps that the controller uses, on a grid of half slots (h = t_u/2) numbered as the 40 taps of the first chain: TAP2, TAP4 to TAP6, TAP8, TAP9, TAP11 to TAP13, TAP15 to TAP19, TAP22, TAP23, TAP25, TAP26, TAP29, TAP30, TAP33, TAP34, TAP37, TAP38 and TAP40. Slot k of the plan runs from TAP(2k+2) to TAP(2k+4), so slot 1 starts one whole slot after START. Each tap is one stage: a starved input inverter sets the tap's edges, an output inverter sets the next interval, and the tap inverter drives the controller's flip-flops. An interval of two or three half slots takes two or three short starving pfets and pull-down nfets in series, because a single long channel spread an interval by up to 11% over temperature and supply. The chain has 272 transistors against the first chain's 328 and draws 853 fJ an access at tt against 1106 fJ (a scratch deck of the chain alone, driving the controller cells that load its taps, START from the kit's flip-flop reset by TAP8 and TAP9, 5 ps step). In that deck every used tap's rising and falling edge lies within 3% or 15 ps of the first chain's at tt, ss, ff, sf and fs and at ss, 85 C and ff, -40 C, and the tap pulse is within 5.2% of its width. That spare slot gives the controller's registers about 0.8 ns at tt to settle before the first tap-timed decision, which closes the race between the WE register and the first tap. Every step enable ends half a slot before the next one begins, so no two bus connections can overlap even with the skew of the enable paths. The down-steps end one tap earlier than the plan's slots, so S1 falls two taps before WD rises: with one tap between them, T1 and the pull-down conducted together in 5 of 200 mismatch samples at ss (doc/failures.rst). The S3 down-step, the shortest, is two taps long, because the bus moves least in it (from VDD to T3). Its reset from TAP8 passes a kit buffer in the controller, because the kit flip-flop's clock-to-Q is longer than its reset-to-Q (0.56 against 0.29 ns at ss, 1.62 V, 85 C, a scratch copy of the column deck without mismatch). The step keeps 0.46 ns of its 0.64 ns window at the S3 line there and 0.24 ns of 0.29 ns at ff, 1.98 V, 85 C, and T3 lets go of the bus 331 and 98 ps before T2 conducts (column bench without mismatch, the least of both writes). Over the same 200 mismatch samples as the read word line below, the step is at least 0.364 ns wide (mean 0.514 ns, sigma 0.053 ns at 85 C). A write holds the precharge one tap past WM on, so that the bus, which the idle clamp drains between writes, is back near VDD when S3 turns on (finding R28, doc/failures.rst). A read turns the precharge off at TAP4, two taps before its word line opens.

.. list-table::
   :header-rows: 1

   * - Enable
     - Recycling write
     - Baseline write
     - Read
   * - PRE_N (high: precharge off)
     - TAP5 to TAP38
     - TAP5 to TAP38
     - TAP4 to TAP17
   * - WM
     - TAP4 to TAP40
     - TAP4 to TAP40
     - never
   * - S3
     - TAP6 to TAP8, TAP34 to TAP37
     - never
     - never
   * - S2
     - TAP9 to TAP12, TAP30 to TAP33
     - never
     - never
   * - S1
     - TAP13 to TAP16, TAP26 to TAP29
     - never
     - never
   * - WD
     - TAP18 to TAP25
     - TAP18 to TAP25
     - never
   * - WL_EN (the line; WL_EN and WL_READ at the controller)
     - TAP19 to TAP22
     - TAP19 to TAP22
     - TAP6 to TAP8
   * - SE
     - never
     - never
     - TAP11 to TAP15

The read word line is two taps long, from TAP6 to TAP8, and is decoded from the levels of the two taps rather than set and reset on a flip-flop: the controller's WL_READ is high while the registered read mode and TAP6 are high and TAP8 is low. A tap stays high for eight half slots plus the START reset delay, so the window opens and closes once in a read. A two-tap pulse set on a flip-flop's clock and ended on its reset loses the difference of the two paths, which is about half the window at ss, 85 C with the kit cells extracted (doc/failures.rst). WL_READ has a line of its own to the WL_EN line driver, whose second stage is a NAND of the write window from the WL_EN flip-flop and the read window, each through its own input inverter, so that no gate follows the write enable's flip-flop and delays the write word line's close, which sets the margin of WD after the word line. The write input's nfet is on the output side of the series pair. Over 100 mismatch samples each at ss, 1.62 V the WL_EN line is high for 0.642 ns in a read at -40 C (sigma 0.045 ns, least 0.516 ns) and 0.550 ns at 85 C (sigma 0.039 ns, least 0.432 ns), read from the tables of a ``signoff sim`` run of the column bench on the design of commit f294fb4. The precharge is off 239 ps before the read word line reaches 10% of the supply at ff, 1.98 V, 85 C, and 387 to 666 ps before at the other corners (margins bench, below). SE rises at TAP11, after the read word line has closed, so the sense amplifier sees the whole bit-line swing and the cell is isolated while the latch resolves. The read precharge returns at TAP17, two taps after SE falls, so the precharge is never on while SE is. With the earlier reset at TAP13 the precharge was on for the last 0.34 ns of SE at tt, which the ordered-edge check counts as an error, although the SE-gated pass devices were off then. After SE falls, the sense node that was low charges from its bit line for those two taps. The output latch holds Q through it, because the node only rises.

The write word-line window from TAP19 to TAP22, and the guard stage from TAP22 to TAP23 before the S1 up-step, are made like the cell. Each of the window's three inverters pulls down through access-like nfets (0.42/0.5 um, gate on the stage input) in series with pull-down-like nfets (0.84/0.5 um, gate on VDD), two, three and one pair of them, so the window follows the cell's write current over corners and temperature; over the seven points above it is 0.974 to 1.010 times the first chain's window, and TAP22 to TAP25 is 0.2 to 6.1% longer, which widens the margin of WD after the word line. The other stages are pfet-limited, which makes the chain about 1.7 times slower at ss than at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tap spacing (ns)
   * - tt, 1.8 V, 27 C
     - 0.211
   * - ss, 1.62 V, -40 C
     - 0.356
   * - ss, 1.62 V, 85 C
     - 0.322
   * - ff, 1.98 V, 85 C
     - 0.146
   * - ff, 1.98 V, -40 C
     - 0.147
   * - fs, 1.62 V, -40 C
     - 0.273
   * - sf, 1.62 V, 85 C
     - 0.274

The spacing is the mean from TAP2 to TAP40 in the chain deck above.

The margins bench (``make margins``, nominal devices) runs the column bench's accesses on the critical slice and measures the write word line of the far group against the enables around it. The write window is the word line's time above half the supply. The write time runs from the word line's 50% point to the crossing of q and qb in the flipping cell. The next columns give the time from the word line's fall below 10% of the supply to the fall of WD through half the supply and to the pull-down's gate falling below 0.83 V, where it lets go of the bus, and to the S1 up-step at half the supply and to T1 conducting from its threshold above the bus. The figures come from one ``signoff sim`` run of the margins bench at every corner on the design of commit f294fb4 (schematic, the controller's kit cells extracted); the slice's edges lay within the offsets to the whole macro's given in Composition when those were compared.

.. list-table::
   :header-rows: 1

   * - Corner
     - Write window (ns)
     - Write time (ns)
     - WD after word line (ps)
     - Pull-down gate after word line (ps)
     - S1 after word line (ps)
     - T1 after word line (ps)
   * - tt, 1.8 V, 27 C
     - 0.918
     - 0.207
     - 112.4
     - 261.9
     - 449.6
     - 520.8
   * - ss, 1.62 V, -40 C
     - 1.139
     - 0.250
     - 215.9
     - 450.8
     - 856.6
     - 989.7
   * - ff, 1.98 V, 85 C
     - 0.746
     - 0.184
     - 72.7
     - 172.6
     - 300.5
     - 334.2
   * - sf, 1.62 V, 85 C
     - 1.277
     - 0.252
     - 210.1
     - 388.5
     - 604.8
     - 679.8
   * - fs, 1.62 V, -40 C
     - 0.912
     - 0.227
     - 122.3
     - 305.7
     - 589.7
     - 699.7

The bench also prints, for the read, the time from the precharge turning off (PRE_N within 0.24 V of the supply) to the read word line's rise through 10% of the supply, and from the read word line's fall below 10% to SE's rise through half the supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - Precharge off to read word line (ps)
     - Read word line closed to SE (ps)
   * - tt, 1.8 V, 27 C
     - 386.6
     - 306.4
   * - ss, 1.62 V, -40 C
     - 665.6
     - 636.2
   * - ff, 1.98 V, 85 C
     - 239.3
     - 178.9
   * - sf, 1.62 V, 85 C
     - 471.4
     - 400.5
   * - fs, 1.62 V, -40 C
     - 527.8
     - 408.8

SE rises after the read word line has closed at every corner.

TAP40 falls 15.65 ns after the clock edge at ss, 1.62 V, -40 C, so the whole write ends inside the 20 ns cycle. The chain is started by the gated clock's rising edge alone, so a clock high time of 40% does not shorten any slot.

Controller
----------

START is set by the gated clock's rising edge and cleared by TAP8, or by TAP9 if the TAP8 pulse is lost. Each enable is one flip-flop (a dfrtp_1 of the kit) clocked by its set taps, whose D input is the registered access mode (read, write or recycling write) and whose reset is held by its reset taps. Every enable is also cleared while TAP40 is high and at the start of every access, until TAP2, so an extra or a lost tap edge spoils at most the access in which it happens. The RTL checks at elaboration that no set tap falls inside a reset window of its own enable. The read word line is the exception: WL_READ is the registered read mode and TAP6 and not TAP8, a gate of the taps with no flip-flop, and the WL_EN line driver merges it with the write window that the WL_EN flip-flop gives (see Timing). The S3 enable's reset from TAP8 passes one kit buffer (buf_1), instantiated in the RTL.

The synthesised controller has 57 kit cells (32 flip-flops) and 1,058 transistors. Its Icarus testbench runs the RTL and the synthesised netlist at tap spacings of 0.4 and 0.86 ns and clock duties of 40% and 60%, and adds eight lost or extra tap pulses. The access after each fault must be exactly right. The bench judges the word line as the OR of WL_EN and WL_READ, as the line driver makes it, and fails WL_READ high outside a read or WL_EN high in one.

Column and cell
---------------

The bit cell is a plain 6T: access 0.42/0.5 um, pull-down 0.84/0.5 um and pull-up 0.42/0.6 um, giving a cell ratio of 2.0 and a pull-up ratio of 0.83. A length of 0.5 um keeps the threshold sigma at about 16 mV (56 mV at 0.15 um) and puts a third of the first cut's gate load on each word line. The ratios were set at sf, 1.62 V, 85 C for reads and at fs, 1.62 V, -40 C for writes, in scratch decks of one cell with the kit's mismatch (100 samples where a sigma is given).

.. list-table::
   :header-rows: 1

   * - Cell check (one cell)
     - Result
   * - Read static noise margin, sf, 1.62 V, 85 C
     - 298 mV
   * - Hold static noise margin, sf, 1.62 V, 85 C
     - 576 mV
   * - Write trip, fs, 1.62 V, -40 C
     - 0.539 V (mismatch mean 0.521 V, sigma 14 mV)
   * - Read disturb, sf, 1.62 V, 85 C, mismatch
     - mean 185 mV, mean plus 4 sigma 206 mV
   * - Leakage, ff, 1.98 V, 85 C
     - 0.022 nA a cell

The time from the word line's 50% point to the crossing of q and qb in a cell 4 sigma weak was 159 ps at tt, 151 ps at ff, 85 C, 168 ps at fs, -40 C and 244 ps at ss, 85 C, in the same scratch decks.

The sense amplifier's input pass gates are two pfets in series, one gated by SE and one by WM, so the latch is isolated during every write without a separate enable. The latch devices are 1/0.5 um (nfet) and 0.84/0.5 um (pfet) for an offset sigma of about 15 to 20 mV at ss, -40 C, estimated from 60 mismatch instances at each of four input levels. The output is a NAND set-reset latch that holds Q until the next read.

The precharge is one minimum pfet on each bit line. It restores a baseline bit line and the bus to within 10 mV of VDD in 2.6 ns at ss, -40 C.

Read swing
----------

The read swing is not near the plan's 200 mV. In the column bench at tt without mismatch (``signoff sim``, the design of commit f294fb4), the two-tap read word line is 340 to 363 ps wide at half height and the differential at sense enable is 674 mV. The 16-row bit line is light and the cell's read current moves it about 1.9 V/ns, so 200 mV would need a word line of about 100 ps, shorter than the word line's own rise of 135 ps.

A read pulse chopper in the WL_EN driver halved the swing at tt but failed a read under mismatch at ff, 85 C, and saved only 3.4 uW, because the bit lines are a small part of a read; it was withdrawn (doc/failures.rst gives its figures). Pulses much shorter than two taps stop on the decoder's edges, so a shorter read swing needs word-line edges well under 100 ps, or a pulse whose spread is small against its width. The power attempt takes this up.

Recycler and R5
---------------

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Reason
   * - T1 switch, nfet
     - 1/0.15
     - at 0.5 um the down-step into T1 ended 0.29 V above it at ss, -40 C, and T1 settled 6% of VDD low at fs
   * - T2 gate
     - nfet 7/0.15, pfet 1.5/0.15
     - half and a quarter of the widths that settle a step; the nfet keeps half for the mid-rail step at ss, 1.62 V, -40 C
   * - T3 switch, pfet
     - 3/0.15
     - at 1.5 um the up-step ended 0.33 V under T3 at ss, -40 C
   * - step line drivers
     - pfet 1.3/0.18, nfet 0.42/0.15 (S3: nfet 0.84/0.15)
     - a quarter of a 100 ps driver; the edge is short against a step of 0.58 ns at tt. The S3 nfet is doubled for the doubled T3 local drivers
   * - local drivers of T1 and T3
     - last stage pfet 0.84/0.25, nfet 0.84/0.15
     - scaled with the 1 um and 3 um switches
   * - pull-down, nfet
     - 2/0.15
     - bus at most 52 mV while four cells flip (42 mV at fs, -40 C)
   * - idle bus clamp, pfet
     - 0.42/2, gate on T2
     - holds the idle bus near T2 plus a threshold; long, so that it draws little from a bus near VDD
   * - mux pass gates
     - nfet 3/0.15, pfet 1.5/0.15
     - the nfet carries the lower steps and the pull-down

The R5 bench (``make r5``) sweeps a mux gate in series with the T2 gate at ss, 1.62 V, -40 C. With the first cut's T2 gate (nfet 14/0.15, pfet 6/0.15) it printed a largest series resistance of 710 kOhm at 0.915 V, against 82 kOhm at 0.82 V. Both devices of the T2 gate are nearly off from about 0.85 to 1.1 V there, and widening the T2 nfet to 28 um or the mux nfet to 7 um did not move the level at which the bus stops (about 1.09 V with T2 at 0.84 V). The plan's remedy does not close the dead band in the kit's models, and the start-up row at the cold corners carries the cost.

Idle tanks
~~~~~~~~~~

With the mux off, the bus floats, and the eight mux pass pfets, whose sources sit on precharged bit lines, lift it to about 1.9 V at ff, 1.98 V, 85 C. The T2 pfet and the T3 switch then see almost no gate drive and leak into their tanks. In a scratch deck of one group at ff, 85 C with the first cut's recycler, T2 charged at 5.9 nA and T3 at 1.3 nA (1.98 V). The pfet clamp from the bus to ground, gated by T2, holds the idle bus at about 1.5 V, a threshold above T2, where every switch is off with a negative or small gate drive. In the same deck the tank currents fell to -0.004 nA (T2) and 0.002 nA (T3), about the junction leakage of the tank nodes, with no slower step and about 9 fJ more per group write at tt. Other fixes tried there cost more: a keeper that grounds the bus after every write (125 fJ a group write), longer T2 and T3 switches (slower steps, up to 77% of the S3 up-step left at ss, -40 C), and stacked switches (2.3 nA still on T2).

The standby bench starts from an operating point and runs 180 ns at ff, 1.98 V, 85 C: the clock stays low until 120 ns, the stopped-clock window is 100 to 120 ns, and the running window, with the clock running and EN low, covers the second and third cycles, since the first draws 1.5% more than the later ones. On the design with the 0.42/2 um clamp these windows gave the idle current within 0.3%, the clock-running current within 0.1% and the largest tank current within 0.2% of the 700 ns run's (450 to 500 ns and 600 to 700 ns), in under half of its wall time. The operating point skips its direct Newton step (``.option noopiter``), which never converged on this deck and always ended in gmin stepping; the figures were the same to every printed digit. The standby bench prints the mean current into each of the twelve tanks over the stopped-clock window. It turns device bypass off, because bypass keeps the last current of a device whose voltages barely move and buried those currents in noise.

Start-up of the tanks
~~~~~~~~~~~~~~~~~~~~~

The startup bench writes word 15 of the critical slice 128 times from empty tanks, 64 times with the same word and then with the word and its inverse in turn, and takes the largest distance of a rail from k VDD/4 at the end as a share of VDD. It runs outside CI (``make startup``), and the locked row tank_startup is to be held by the model. The table gives the rails of the design of commit f294fb4 from ``signoff sim`` runs of the startup bench on the slice (schematic with the controller's kit cells extracted, uic start), 40 to 45 minutes a corner with five runs at once: T1 switch 1 um, T3 switch 3 um, the clamp 0.42/2 um, the precharge held to TAP5 in a write, and the S3 down-step's reset buffered.

.. list-table::
   :header-rows: 1

   * - Corner
     - T1 (V)
     - T2 (V)
     - T3 (V)
     - Worst error (share of VDD)
   * - tt, 1.8 V, 27 C
     - 0.477
     - 0.787
     - 1.310
     - 6.28%
   * - ss, 1.62 V, -40 C
     - 0.409
     - 0.654
     - 1.263
     - 9.66%
   * - ff, 1.98 V, 85 C
     - 0.520
     - 0.885
     - 1.401
     - 5.33%
   * - sf, 1.62 V, 85 C
     - 0.441
     - 0.734
     - 1.190
     - 4.67%
   * - fs, 1.62 V, -40 C
     - 0.385
     - 0.645
     - 1.212
     - 10.19%

The row is met at sf and missed at the other corners, where T2 is the farthest rail. The kit cells' extracted views account for most of the change from the design before them: on the design of commit 75e2e8d, which simulates them but has neither the buffered S3 down-step nor the decoded read word line, the bench gave 5.73% at tt (T1 0.476, T2 0.797 and T3 1.289 V), against 3.50% on the design of commit 739d3d9 with the schematic netlists and the 40-tap chain. The buffered S3 down-step brings T3 up by 21 mV and T2 down by 10 mV at tt. The recorded attempts, each from the startup bench at every corner:

.. list-table::
   :header-rows: 1

   * - Design
     - tt
     - ss
     - ff
     - sf
     - fs
   * - T1 0.5 um, T3 1.5 um, down-steps ending at TAP9, TAP13 and TAP17 (commit e798740)
     - 5.51%
     - 9.21%
     - 5.22%
     - 3.83%
     - 10.62%
   * - T1 1 um, T3 3 um, down-steps ending at TAP8, TAP12 and TAP16 (commit a8e31aa)
     - 3.85%
     - 7.63%
     - 7.47%
     - 2.81%
     - 8.27%
   * - with the precharge held to TAP5 in a write and the clamp at 0.42/2 um (finding R28, commit 739d3d9)
     - 3.50%
     - 7.54%
     - 4.54%
     - 2.60%
     - 8.22%
   * - and the T2 pfet at 3 um, its first local driver's nfet at 0.84 um and the S2 up-step a tap shorter (not taken)
     - 2.64%
     - 5.78%
     - 4.12%
     - 1.84%
     - 6.19%
   * - with the kit cells extracted, the S3 down-step's reset buffered and the read word line decoded from the taps (commit f294fb4)
     - 6.28%
     - 9.66%
     - 5.33%
     - 4.67%
     - 10.19%

At ss the down-step into T1 of the first design ended 0.29 V above T1 and the up-step to T3 0.33 V under T3, which the wider T1 and T3 switches closed. At ff, T3 settled low because the idle clamp drained the bus before each write, so the S3 down-step started near 1.86 V, not 1.98 V, and T3 lost about 13 mV a write (doc/failures.rst); the held precharge and the weaker clamp bring the bus to 1.95 V at S3 on, and ff met the row on the design of commit 739d3d9 (4.54%). At ss and fs the mid-rail dead band of the T2 gate (Recycler and R5) leaves T2 low. The down-step from T3 ends about 0.3 V above T2 and gains it 18 mV a write, while the up-step from T1 takes 38 mV (column bench at ss, -40 C, nominal devices, the second write from tanks at k VDD/4). The nfet of the T2 gate is off through that down-step, so its pfet carries it alone: at 3 um with a faster gate, and with an up-step that ends a tap earlier and so takes less from T2, the loss was 12.7 mV a write at ss and 9.7 mV at fs, against 20.0 and 19.3 mV, and the start-up error 5.78% and 6.19%. That attempt was not taken: with the weaker clamp the idle bus sits higher, and the wider T2 pfet then leaked 0.108 nA into T2 in the standby bench at ff, against the 0.1 nA of standby_tank_current (0.061 nA with the 1.5 um pfet). A 4.5 um pfet with a 1.26 um driver lost 11.8 and 7.0 mV, but its faster gate cut the T3 to T2 hand-over at ff to 24 ps at half the supply, and a fourth tap for the S2 down-step took it from the T1 down-step, whose gain fell by 13 mV. The energy bench and the demo start their tanks at this design's tt rails.

Write energy
------------

The energy bench measures the write energy by part on the four VDDB pins of ``tayro_core``: L (bit lines and buses), P (PRE_N line), W (mux selects, WM and WD lines) and R (step switches, their local drivers and the step lines). The ratio is (L + P + W + R) with recycling over (L + P + W) in the baseline, and it is judged at tt against 45%. The attempts, with their figures from the energy bench, are in doc/failures.rst.

Energy sweep
~~~~~~~~~~~~

``make energy-sweep`` (``scripts/energy_sweep.py``) runs one group of the macro on its own line drivers, with the input devices and wire of the other three groups on every line, at tt, 1.8 V, 27 C. Ideal sources drive the line drivers with the edges of a tt write of the energy bench, and one source per word line opens the written row. Each configuration runs twelve writes with recycling and twelve in the baseline from tanks at k VDD/4, and the last six count. The group's own parts count four times and the line drivers once. The bench takes about 45 s a configuration and tracks the energy bench within about 7 points of ratio (124.1% against 130.8% for the first cut's sizes), because its data and its ideal enables differ.

The sweep below starts from the first cut's sizes (configuration ``attempt_1``), changes one factor at a time and then combines them. Every configuration carries the idle bus clamp. Figures in fJ a word write, from one ``make energy-sweep`` of this design.

.. list-table::
   :header-rows: 1

   * - Configuration
     - L
     - P
     - W
     - R
     - Baseline
     - Ratio
   * - attempt_1 (first cut's sizes)
     - 657
     - 206
     - 1026
     - 1852
     - 3014
     - 124.1%
   * - step line drivers at a quarter
     - 677
     - 206
     - 1028
     - 1660
     - 3014
     - 118.5%
   * - every line driver at a quarter
     - 673
     - 123
     - 907
     - 1659
     - 2901
     - 115.9%
   * - local step drivers at half
     - 660
     - 206
     - 1027
     - 1646
     - 3014
     - 117.5%
   * - switches at a quarter
     - 741
     - 206
     - 1027
     - 1483
     - 2924
     - 118.3%
   * - mux pass gates at half
     - 585
     - 206
     - 935
     - 1858
     - 2721
     - 131.7%
   * - steps of 0.77 ns
     - 645
     - 206
     - 1023
     - 1891
     - 3018
     - 124.7%
   * - T2 step of 1.15 ns
     - 650
     - 206
     - 1027
     - 1853
     - 3018
     - 123.8%
   * - recyclers together (step lines 10 um, bus 62.5 um)
     - 676
     - 206
     - 1025
     - 1682
     - 3039
     - 118.1%
   * - combined: step lines and switches at a quarter, local drivers at half
     - 740
     - 206
     - 1026
     - 971
     - 2924
     - 100.6%
   * - combined, steps of 0.77 ns and a T2 step of 1.15 ns
     - 677
     - 206
     - 1027
     - 978
     - 2931
     - 98.5%
   * - combined, recyclers together
     - 770
     - 206
     - 1027
     - 775
     - 2957
     - 93.9%
   * - combined, recyclers together, local drivers at a quarter
     - 776
     - 206
     - 1026
     - 711
     - 2957
     - 91.9%
   * - the same with the far group's bus (85 um)
     - 804
     - 206
     - 1026
     - 711
     - 2984
     - 92.1%
   * - the same with a 7 um T2 nfet (attempt 2)
     - 804
     - 206
     - 1028
     - 790
     - 3000
     - 94.3%

Narrow switches cost some unrecycled charge (L rises by 84 fJ at a quarter width) but save four times that in gate energy, because a step of 0.58 ns at tt leaves time for a slower settle. The step lines are the largest part of R at any size, so putting the four recyclers together beside the line drivers pays for the longer bus. Longer steps gain only 2 points once the switches are narrow, and they would lengthen the write at ss, so the timing is unchanged. The mux pass gates lower the baseline more than the recycling write (their junctions load the bus and the bit lines in both modes) and stay at their width. Attempt 2 takes the last configuration, keeping the T2 nfet at 7 um against 3.5 um (2.2 points) for the slowest step, at ss. The clamp costs about 0.6 points (94.3% against 93.7% without it in the same bench).

Floor of the architecture
~~~~~~~~~~~~~~~~~~~~~~~~~

With free switches (R = 0), the ratio is (L_r + P + W) / (L_b + P + W), where L_r and L_b are the bit-line energies with recycling and in the baseline. Ideal steps would leave the supply only the last quarter of each swing, L_r = L_b / 4. The shared overheads P and W do not depend on recycling and, with the mux selects, hardly on the number of rows, while L_b grows with the rows. The sweep measured the parts with switches twice as wide as the first cut's (T1 4 um, T2 28 and 12 um, T3 12 um) and with the attempt-2 sizes, adding idle rows to every column of the group (configurations ``wide_switches_rows_N`` and ``present_rows_N``).

.. list-table::
   :header-rows: 1

   * - Rows
     - L_b
     - P + W
     - L_r / L_b, wide switches
     - Floor, ideal steps, R = 0
     - Floor, measured steps, R = 0
     - Attempt 2 sizes
   * - 16
     - 1906
     - 1222
     - 41%
     - 54%
     - 64%
     - 94.3%
   * - 32
     - 2587
     - 1227
     - 40%
     - 49%
     - 59%
     - 88.0%
   * - 64
     - 3965
     - 1254
     - 42%
     - 43%
     - 55%
     - 80.4%
   * - 128
     - 7017
     - 1273
     - 48%
     - 37%
     - 55%
     - 76.0%

At 16 rows the floor with perfect steps and free switches is 54%, so the 45% row is out of reach for this architecture at 16 rows unless P + W fall below 0.36 L_b (about 690 fJ against 1222). With the steps as measured, where about 40% of the bit-line energy still comes from the supply, P + W would have to fall below 0.09 L_b (about 170 fJ). The 40% comes from the bus and mux junctions, the steps' residue and the undriven bit line of each column. The word line's read current and the flipping cell pull that line from 1.80 to about 1.36 V in every write (tt, a scratch copy of the sweep's attempt-2 deck), and the precharge restores it from VDD in both modes. Above 64 rows the wide switches no longer settle the heavier bit line within a step, and the measured floor stays near 55%. The levers left are the shared overheads (stepping the WM, PRE_N and WD lines through the tanks, as the plan's first lever, and a lighter select path in the mux) and a longer bit line per group.

Simulation settings
-------------------

The whole-circuit benches run with KLU, device bypass and trtol=2, with a print step of 0.5 ns and a maximum time step of 50 ps. A tap pulse at ff, 85 C is eight taps of 0.133 ns, so it holds at least 20 points, and the shortest enables (the read word line and the S3 down-step, 0.24 to 0.25 ns at ff) hold five. The first cut's 0.5 ns maximum step stepped over a tap edge at tt and clocked a flip-flop twice (see doc/failures.rst). Every whole-circuit bench starts its cells with ``.ic`` on both nodes from a written pattern, counts the cells not within 10% of a rail where its measured window opens, and checks the enable sequence at every access (``benches/measure.py``).

Every bench but the standby bench runs ``.tran`` with ``uic``: it starts from its ``.ic`` lines (both nodes of every cell, the tanks, and the first inverter of each recycler's four local drivers, whose idle level is high) with every other node at 0 V, and computes no operating point. Every enable is low when idle, so the controller, the drivers and the lines start at their idle level, and the inverters that are set keep every switch off while the supplies come up. Each bus starts at VDD, where a write leaves it as WM turns off, and the idle clamp drains it from there as it would after a write (finding R31): from 0 V, the first write's bus and bit lines shared down below T3 and its S3 down-step took charge out of T3. The reset is released at 2 ns and the first clock edge comes at 10 ns in the slice benches and at 15 ns in the whole-macro benches. The slice's lead-in is set by the timing chain, whose cell-like stages race as the supplies come up and can send one false pulse down the chain; it had left the last tap by 7.8 ns at the latest (ss, 1.62 V, -40 C), and a false tap edge after the first clock edge would clock that access's enables. The whole-macro benches keep 15 ns, because the power deck's measured windows are written out in ns, and the 5 ns saved is under 1% of their runs. With an operating point, ngspice clears the matrix row of each ``.ic`` node in every iteration, and the operating point of these decks takes several hundred iterations of gmin stepping: a profile of a column run (perf, ss, -40 C) put 59% of the time before the first step in that one loop. The operating point took about 35 s of each slice run and about 200 s of each whole-macro run, the time that the notes had put down to setting up the kit's models. With ``uic`` a whole-macro run reaches its first step in about 15 s, though the macro bench's seven runs in CI still took 53 to 61 minutes, within the spread of seven runs sharing the machine. Without the set inverters, a column run at ss started with T3 and T2 conducting together for 0.1 ns and the precharge on during T3, which the order check counted. The standby bench makes no access, so nothing drives the buses; from a uic start each bus sat at 0 V and T2 leaked into it at 0.112 nA through the stopped-clock window at ff, 85 C, so that bench starts from an operating point, which puts each bus at its leakage balance (doc/failures.rst). Other settings were tried on one column run at ss, -40 C (scratch copies of one sample's deck, schematic): a step bound of 100 or 200 ps, trtol=7, reltol=3e-3, vntol=1e-4, abstol=1e-10, itl4 of 30 or 100, rshunt=1e12, gear integration and device bypass off each changed the transient's Newton iterations (about 10,300, five a time point) by at most 12%. A 100 ps bound with trtol=7 took 34% fewer, but moved the S1 up-step's margin to the word line by 64 ps and the bit-line differential by 23 mV. None was taken.

Crossings
---------

The column bench and the read bench ran once each, without mismatch, at six crossings of the locked corners (``make crossings``, ``benches/crossings.toml``, schematic with the controller's kit cells extracted, the design of commit f294fb4: the slice with its decoder of the addressed rows, uic start). A row's own supply and temperatures replace a corner's in ``signoff sim``, so each run is held to its crossing's with ``--at``. The columns come from the column runs, except the last two, which come from the read runs.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - Column errors (bits)
     - bl_diff (mV)
     - Switch gap (ps)
     - WD after word line (ps)
     - Bus, word line open (V)
     - Clock to Q (ns)
     - Read bit errors
   * - ss_cold
     - ss, 1.62 V, -40 C, high
     - 0
     - 1061
     - 356
     - 201
     - 0.070
     - 6.858
     - 0
   * - ff_low_hot
     - ff, 1.62 V, 85 C, low
     - 0
     - 521
     - 149
     - 107
     - 0.085
     - 4.078
     - 0
   * - sf_cold
     - sf, 1.62 V, -40 C, nominal
     - 0
     - 1435
     - 182
     - 287
     - 0.069
     - 6.341
     - 0
   * - fs_hot
     - fs, 1.62 V, 85 C, nominal
     - 0
     - 491
     - 265
     - 88
     - 0.081
     - 4.932
     - 0
   * - ss_passives_low
     - ss, 1.62 V, -40 C, low
     - 0
     - 1071
     - 355
     - 204
     - 0.070
     - 6.857
     - 0
   * - ff_passives_high
     - ff, 1.98 V, 85 C, high
     - 0
     - 576
     - 98
     - 51
     - 0.114
     - 2.899
     - 0

Every run had 0 cells off a rail, 0 sequence errors and 0 order errors, and no crossing misses a limit. The bl_diff limit of 60 mV is on a mismatch mean, and these nominal runs are compared with it as single values. The smallest differential is 491 mV, at fs_hot, the longest access 6.86 ns at ss_cold, which has exactly the conditions of the locked ss corner, and the tightest switch hand-over 98 ps and the smallest margin of WD after the word line 51 ps, both at ff_passives_high, the locked ff corner with high passives. The macro's only kit passives are the MIM tank capacitors, so ss_passives_low differs from ss_cold in the tank size alone.
