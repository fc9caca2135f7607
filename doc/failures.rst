Design failures
===============

Failures met while the design was built, each with its cause and the fix. All were found in schematic simulation at the corner named.

Bit cell
--------

Write of 0 failed at tt with access 0.42/3.3 um
   The long gates put about 20 fF on each storage node and the access device was too weak to pull it past the trip point. All three cell devices were shortened.

Write of 0 failed at ff, 1.98 V, 85 C with access 0.42/2.0 and 0.42/1.8 um
   At ff the write word line is open only about 0.55 ns. An access device of 0.42/1.6 um writes there down to a slot of 0.27 ns, at the cost of about 430 mV of read swing at tt.

Every write failed at ff, 1.98 V, 85 C with access 0.42/1.6 um
   The long-channel cell drove about 2.5 times less current hot than cold, while the pfet-limited chain gave nearly the same taps at 85 C as at -40 C. The word line was open 0.54 to 0.63 ns, and the falling node reached only 0.37 V before it closed. The cell now has channels of 0.5 um (access and pull-down) and 0.6 um (pull-up), with its ratios set at sf, 85 C and fs, -40 C, and the chain stages that time the write window are made like the cell.

Idle leakage at ff, 85 C
   The sense amplifier's Q pfet (1.26/0.15 um) leaked about 30 nA, and the minimum-length logic pfets of the mux and the recycler's drivers leaked too. Those pfets were lengthened to 0.25 um, which brings one group to about 13 nA.

Recycler
--------

S2 down-step short at tt
   With a 7 um T2 nfet and a 2 um pfet, the bus stopped about 25% of a step short of T2 in a 0.6 ns step. A 14 um nfet with a 6 um pfet brings it to 12%. A 20 um nfet gives 9.8% but adds about 190 fJ to part R, so it was not taken. The energy sweep later showed that a short step costs less than the gate energy that settles it, and attempt 2 took 7 um and 1.5 um.

Tanks leak while idle at ff, 85 C
   The floating bus rose through the mux pfets to about 1.9 V, and T2 charged at 5.9 nA and T3 at 1.3 nA (scratch deck of one group, ff, 1.98 V, 85 C). A pfet clamp from the bus to ground, gated by T2, holds the idle bus near 1.5 V. The standby bench at ff now gives -0.0025 nA on T2, 0.0011 nA on T3 and -0.0008 nA on T1, and the project row standby_tank_current holds the largest to 0.1 nA.

T2 still on as T3 turned on in the up-step at ff and sf
   The ordered-edge check found T2 and T3 conducting together for 6 ps in both writes of the column bench at ff, 1.98 V, 85 C and for 5 ps at sf, 1.62 V, 85 C (a gate counted as on past half the supply). T3 turns on one inverter after S3 rises, but T2 turns off two inverters after S2 falls, and the second one, a 0.42 um nfet, discharged the 7 um T2 gate. The local driver now has a 0.84 um first pfet and a 1.26 um last nfet, and the smallest hand-over between any two switches is 32.7 ps at ff, 57.1 ps at sf and 61.4 ps at tt (column bench, schematic).

T1 and the pull-down overlapping under mismatch at ss
   In the whole run of commit cbb7b57, 5 of the column bench's 200 mismatch samples at ss, 1.62 V gave order errors: T1 and the pull-down conducted together for 12 to 29 ps at the end of the down-steps (samples 17 and 29 at -40 and 85 C, sample 73 at 85 C), against a nominal hand-over of 119 ps. T1 turns off two inverters after S1 falls and the pull-down turns on two inverters after WD rises, one tap (0.35 ns at ss) later, and the minimum devices of those local drivers move their edges by tens of picoseconds under mismatch. In those runs the gap from S1's fall to WD's rise at half the supply was only about 200 ps at -40 C and 163 ps at 85 C, with a sigma of 38 ps from the controller and line drivers. The three down-steps now end one tap earlier (S3 at TAP8, S2 at TAP12 and S1 at TAP16), so S1 falls two taps before WD rises, and the S3 down-step, in which the bus moves least, is two taps long. WD, the word line and the up-steps keep their taps.

Precharge on before T3 was off under mismatch at ss, -40 C
   With the T3 switch at 3 um its local driver doubled, and so did the load on the S3 line, whose falling edge came from a 0.42 um nfet. In 2 of the first 45 mismatch samples at ss, -40 C of the column bench (a scratch run of the design with the 3 um T3 switch), the precharge came on at TAP38 while T3 was still on at the end of the up-step, for about 10 ps. The S3 line driver's nfet is now 0.84 um.

Tanks short of their levels after start-up (open)
   The startup bench's first full runs (``make startup``, commit e798740) left the worst rail 5.51% of VDD off its level at tt, 9.21% at ss, 5.22% at ff, 3.83% at sf and 10.62% at fs, against the 5% row. In 16-write scratch decks with the tanks started at k VDD/4, which follow the 128-write runs, the steps settled unevenly at ss: the T2 down-step ended 0.21 V above T2, the T1 down-step 0.29 V above T1 with the 0.5 um T1 switch, and the T3 up-step 0.33 V under T3 with the 1.5 um T3 switch. T1 is now 1 um and T3 3 um, with their last local drivers doubled, and the down-steps end one tap earlier (see the overlap entry above). The full runs then gave 3.85% at tt, 7.63% at ss, 7.47% at ff, 2.81% at sf and 8.27% at fs, with T2 the farthest rail at ss and fs and T3 at ff. With the bus brought back before S3 (below) they gave 3.50%, 7.54%, 4.54%, 2.60% and 8.22%. With the kit cells' extracted views, the buffered S3 down-step and the decoded read word line (commit f294fb4) they give 6.28%, 9.66%, 5.33%, 4.67% and 10.19%, with T2 the farthest rail at every corner; the extracted views alone gave 5.73% at tt (commit 75e2e8d). The row is missed but at sf (doc/design.rst, Start-up of the tanks).

Read word line lengthened by the S3 reset tap
   With S3's down-step ending at TAP8, the S3 enable's reset hangs on the tap that also ends the read word line, and in the column bench at ss, 1.62 V, -40 C without mismatch (schematic) the read word line grew from 0.684 to 0.766 ns and the bit-line differential at SE from 1135 to 1345 mV. The added load on TAP8 is the likely cause, as no read enable changed, and that was not run apart. Reads have more margin, but each read swings the bit lines further, which the precharge pays for. It is left as it is, and the power attempt takes the read swing.

Bus drained before the S3 down-step at ff, 85 C
   The idle clamp (a 1/0.25 um pfet from the bus to ground, gated by T2) drained the bus from about 1.89 V at WM off to 1.58 V before the next write at ff, 1.98 V, 85 C. At WM on the bus shared its charge with the selected bit lines, so the S3 down-step started at 1.86 V and T3 gained 43 to 45 mV in it while the up-step took 58 mV, about 13 mV lost a write (column bench at ff, nominal devices, second write, the design of commit a8e31aa). Holding the precharge one tap past WM on lifted the bus only to 1.88 V at S3 on and left T3 12.9 mV a write short, because the clamp, with its gate at T2 and a bus near VDD at its source, drew tens of microamperes against the precharge. The clamp is now 0.42/2 um: with the held precharge the bus reaches 1.95 V at S3 on and T3 loses 4.9 mV a write in the same run (scratch copies of the column bench, schematic). A 0.42/6 um clamp gave the same within 1 mV.

Mid-rail dead band at ss, 1.62 V, -40 C (open)
   Both the nfet and the pfet of the T2 gate, with body effect, are nearly off from about 0.85 to 1.1 V, and the bus stops near 1.09 V while T2 sits at 0.84 V. Widening the T2 nfet to 28 um or the mux nfet to 7 um did not move this level, so the plan's remedy (a wide nfet's lower threshold) does not close the band in the kit's models. The start-up row at ss and fs shows what it costs. In the column bench at ss, -40 C (nominal devices, tanks from k VDD/4) the down-step from T3 gained T2 18 mV in the second write and the up-step from T1 took 38 mV. A T2 pfet of 3 um with its first local driver's nfet at 0.84 um, and an S2 up-step one tap shorter, cut the loss to 12.7 mV a write at ss and 9.7 mV at fs, and T2 settled 5.78% and 6.19% of VDD low after 128 writes (from 7.54% and 8.22%). It was not taken, because the wider pfet, with the idle bus held less low by the weaker clamp, leaked 0.108 nA into T2 at ff, 85 C, over the 0.1 nA of standby_tank_current. A 4.5 um pfet with a 1.26 um driver cut it to 11.8 and 7.0 mV but left 24 ps between T3 off and T2 on at ff at half the supply, and a fourth tap for the S2 down-step, taken from S1's, cost T1 13 mV a write; neither was taken.

Timing chain
------------

Chain leakage at ff, 85 C
   The first chain used minimum-length pfets and leaked 295 nA with START low. Switching and tap pfets of 0.25 um length bring it to 4 nA.

START pulse drifting along the chain
   With both devices of each inverter slowed, the tap load on one inverter of a stage made the pulse grow or shrink by 30 to 40 ps a stage. Only the pfets now set the delay, with the loaded side widened to match, and the pulse keeps its width to TAP40 (1.81 ns in, 1.89 ns out at tt).

Weak tracking at ss
   The first chain was only 1.59 times slower at ss, because long-channel nfets speed up at -40 C. Pfet-limited stages raise this to 1.74 times.

One-tap read word line swallowed
   A read word line of one tap (0.2 ns at tt) failed in a scratch column run of the first cut, where the loss was put down to the decoder and its driver. With the set-and-reset controller, a scratch column run at tt shows a cause before the decoder: the TAP7 reset reaches the WL_EN flip-flop 112 ps after its set clock, before its clock-to-Q of about 0.3 ns, so WL_EN never rises. The read word line is two taps long (TAP6 to TAP8).

Read pulse chopper failed under mismatch (withdrawn)
   To bring the read swing at tt from 800 mV towards the plan's 200 mV, a chopper in the WL_EN driver ended a read word line when a cell-like ramp had crossed two inverters. The ramp was discharged through an access-like and a pull-down-like nfet as in a cell and loaded by a 0.5/0.5 um nfet gate. Without mismatch it gave 400 mV at tt and 188 to 436 mV at the other corners and at 1.5 V (scratch column deck, one run each), but in 20 mismatch samples at ff, 1.98 V, 85 C (``signoff sim`` of the column bench) the differential ranged from 106 to 436 mV and one sample read 4 wrong bits with none. The pulse sat close to the shortest one that the decoder passes at full height (a lighter 0.42/0.22 um load left 38 mV at ss, -40 C, with the word line peaking at 1.08 V), and the chopper's own mismatch moved it there. In a whole signoff run it took the power at tt from 220 to 216.6 uW only (0.23 pJ of a read's 3.15 pJ is bit lines), and, since it loaded the controller's WL_EN output 2.6 times more, it cut the WD margin after the write word line at ff from 78 to 48 ps, so it was withdrawn, and the read word line is again the controller's two taps (doc/design.rst, read swing).

Sense enable before the word line opened
   The word line lags its tap by about 0.92 ns at tt (1.50 ns at ss, -40 C) through the decoder, while SE lags by 0.54 ns, so SE set at TAP8 would sample the bit lines before the read swing had formed. SE now rises at TAP11, after the read word line has closed, and the read precharge stays off until TAP17 (see the entry on the precharge during SE).

S1 up-step before the word line had fallen
   With the write word line closing at TAP23, S1 rose 80 to 160 ps before the word line fell below 0.1 V in a scratch slice run, which would connect T1 to a bit line while a cell could still be disturbed. The write word line now closes at TAP22. The margins bench gives S1 376 ps after the word line at tt, 248 ps at ff, 85 C and 626 ps at ss, -40 C.

Shorter chain closed the write window early at ff
   The first chain that kept only the controller's taps made the interval from TAP22 to TAP25 1 to 6% shorter than the 40-tap chain's, and on the slice at ff, 1.98 V, 85 C the gap from the written word line below 0.1 V to WD's fall dropped from 41.7 to 20.4 ps. The stages after the window were resized until that interval was 0.2 to 6.1% longer than before at every corner. Single long-channel starving devices for the two- and three-half-slot intervals spread those intervals by up to 11% over temperature and supply, so each is now a series stack of the short devices.

Row decoder and drivers
-----------------------

Word line rise too slow
   With a 4 um driver pfet the word line rose in 191 ps into 32 access gates and 18 fF. A 6 um pfet gives 131 ps.

Driver edges too slow
   The 0.18 um pfets chosen for leakage are weaker, and the first sizes gave 160 ps edges. The pfets were widened by about 1.7 times.

Controller
----------

Precharge back on while SE was high
   The read precharge returned at TAP13, while SE stayed high until TAP15, so the precharge was on for the last 0.34 ns of SE in both reads of the column bench at tt, which the ordered-edge check counts as an error. The SE-gated pass devices of the sense amplifier were off then, so no read failed. The read precharge now returns at TAP17, two taps after SE falls, and the controller testbench fails any time at which SE is high with the precharge on.

An enable inverted until reset
   Each enable was the XOR of toggle flip-flops, so one extra or lost tap edge inverted it for every later access. Each enable is now one flip-flop set by its set tap and held reset by its reset taps, and every enable is cleared while TAP40 is high and at the start of every access.

Read word line and S3 down-step lost under mismatch at ss, 85 C
   The benches simulated the controller's kit cells from the kit's schematic netlists, which carry no junction areas and no layout capacitance. With the cells' extracted views, the column bench at ss, 1.62 V, 85 C (100 mismatch samples, each Q loaded by an inv_1 and 20 fF) read 4 wrong bits in one sample, and the bit-line differential at SE was 499.2 mV on average with a sigma of 136.5 mV, so mean minus 4 sigma was -46.9 mV. The read word line was one dfrtp_1 set at TAP6 and reset at TAP8. In a scratch copy of the column deck at ss, 85 C without mismatch, the clock-to-Q of such a flip-flop was 0.56 ns and its reset-to-Q 0.29 ns, so a pulse set and reset on two taps lost about 0.3 ns of its 0.64 ns window. The read enable was 0.501 ns wide on average (sigma 0.074 ns). In the failing sample it was 0.301 ns wide, the decoder did not pass it, and the bit lines parted by 0.4 mV. The S3 down-step, set and reset on the same taps, left the controller 0.369 ns wide on average (sigma 0.076 ns), and in another sample it was 0.10 ns wide and never turned T3 on, which the sequence check counts.

   The read word line is now decoded from the levels of TAP6 and TAP8 on a line of its own, WL_READ, and the WL_EN line driver's second stage is a NAND of the write and read windows. A first cut that took the OR of the two windows in the controller put a kit gate after the write enable's flip-flop and delayed the write word line by about 0.2 ns at ss, 85 C, so WD fell before the word line had closed. A NOR as the driver's first stage delayed the write word line's close by 19 ps at ff, 85 C, where WD after the word line is tightest (margins bench, nominal devices), and the NAND, with the write input's first pfet at 1 um, closes it 8 ps earlier than before. The S3 down-step's reset passes a kit buffer, which widens that step at the S3 line from 0.36 to 0.46 ns at ss, 1.62 V, 85 C and from 0.17 to 0.24 ns at ff, 1.98 V, 85 C, and narrows the hand-over from T3 to T2 from 471 to 331 ps and from 155 to 98 ps (column bench without mismatch, both writes, the least of each). Decoding the S3 down-step from the taps as well was not done: it would turn T3 on about 0.5 ns earlier, before the precharge, a flip-flop set a tap earlier, is off at ss.

   In the .ci/run of commit f294fb4 the column bench read no wrong bit in 200 samples at ss, 1.62 V, and the differential at SE was at least 424.5 mV, with mean minus 4 sigma 322.7 mV at 85 C.

   With the kit cells extracted, the read precharge returned up to 8.74 ns after the clock edge (the column bench's first read, 200 samples at ss, 1.62 V). The run ended 8.5 ns after its last read's edge, so in 18 samples at -40 C the sequence check counted one change of PRE_N in that read in place of two. The run now ends 11 ns after the edge, and Q is still read 8 ns after it.

Benches
-------

CI stopped at pip on an externally managed python3
   With /usr/bin ahead of other Pythons on PATH, the machine's python3 refused ``pip install`` of pytest and numpy, and ``.ci/run`` on a clean clone stopped before the build. CI now installs them into a virtual environment under build/ and puts it first on PATH, so the benches' measure scripts and the tests run in it.

Start-up bench too long for CI (open)
   The startup bench writes 128 times from empty tanks on the critical slice. Even with the slice cut to about 2,000 transistors, it takes about 30 minutes a corner, and signoff starts it after every other bench, so with the column bench's 200 mismatch samples beside the seven whole-macro runs it would take CI past its time limit. It runs outside CI as ``make startup``, and the row stays pending with its figures.

Input edges of no width past 1 us
   The stimulus generator wrote PWL times with four significant digits, so from 1000 ns on an edge's two corners fell on one time (1005n and 1005n in place of 1005n and 1005.1n), and the clock and inputs of the macro bench's last 47 cycles and of the startup bench stepped in no time into their kit buffers. The times are now written in full. The macro bench's figures before the fix came from those stimuli.

A larger truncation tolerance moved the read swing at ff
   ngspice's default trtol of 7 in place of 2 took 14% fewer Newton iterations in a column run at tt, -40 C (10,345 against 12,048), but the bit-line differential at SE fell from 525 to 435 mV at ff, 1.98 V, 85 C (1.7% at tt), because the two-tap read word line is only 0.27 ns there. trtol stays at 2.

Energy sweep read the attempt-2 sizes at 100.5%
   The sweep's stand-in loads for the other three groups first took their step-line and bus wire from fixed values of the first cut (25 um of step line), while the group itself carried the new 10 um, so the attempt-2 cells read 100.5% instead of 93.7%. The stand-in wire now comes from the group netlist's own wire estimates.

Cells started metastable
   A symmetric cell's operating point is its metastable one, and the first whole-macro run started every cell at 0.66 V. The first fix, .nodeset from a fixed-seed power-up pattern, did not hold, because gmin stepping drops the nodesets, and every cell still started near 0.66 V. Every bench now sets both nodes of every cell with .ic from a written pattern, and counts the cells that are not at a rail where its measured window opens.

Measures failed when the transient ran from the control block
   With ``tran`` typed inside the control block, ngspice replaced each ``.meas ... param=`` expression with a number before the run ("insertnumber: fails"), and every derived figure (errors, bl_diff_mv, ratio_pct) came out as failed, so signoff voided every run. The decks now hold a ``.tran`` line, and the control block runs it once with ``run`` and then quits, which also keeps ngspice -b from running it a second time.

Whole signoff run of 101 minutes
   With the 50 ps step bound, a whole-macro run takes 51 to 57 minutes, and with six runs at once the seventh whole-macro run of the macro bench started only after the first six had ended, so the whole ``signoff run`` took 101 minutes. A run now holds about 2.9 GiB (the smaller controller), so seven run at once. A step bound of 100 ps was tried on the read bench at ff, 85 C and ss, -40 C and was no faster. Listing the power and energy benches right after the macro bench did not start them earlier, because signoff starts the benches in the order of the locked rows, and the power run (21 minutes) still starts after the reads and ends the whole run (open).

Run time put down to the kit's models, spent in the operating point
   The notes had put the 3.5 minutes before the first time step of every whole-macro run, and about 35 s of every slice run, down to the kit setting up its models for each device. A profile of one column run (perf, ss, -40 C, a 2 ns transient) put 59% of that time in one loop of ngspice that clears the matrix row of each ``.ic`` node in every iteration of the operating point, and the operating point took about 590 iterations of gmin stepping (its direct Newton iteration did not converge in 1,000). Every bench but the standby bench (below) now runs ``.tran`` with ``uic`` from its ``.ic`` lines, with the first inverter of each recycler's local drivers set high. A column run went from about 100 s to 68 s alone, and a whole-macro run reaches its first step in about 15 s, but the macro bench's seven runs in CI still took 53 to 61 minutes, within the spread of runs sharing the machine. The first uic run, without those inverters set, started with T2 and T3 conducting together for 0.1 ns and the precharge on during T3, and its order check counted 2 errors.

Standby row missed after the uic start
   In the .ci/run of commit e7cd415, where every bench started with uic, the standby bench at ff, 85 C gave 0.112 nA into T2 over its stopped-clock window, against the 0.1 nA of standby_tank_current (0.0025 nA before), and 0.190 uA of standby current (0.152 before). That bench makes no access, so nothing drives the buses: from the uic start each bus sat at 0 V, and T2 leaked into it through the off T2 switch, where the operating point had started each bus at its leakage balance. The standby bench alone starts from an operating point again, and the run was stopped at 75 minutes.

Power-up pulse on SE counted as an order error
   With each device judged from its own threshold (finding R29), every bench counted one order error at 0 s: the uic start lifts SE to 0.58 to 0.74 V for 40 to 80 ps, over the tail's threshold, while the idle precharge is on. The rule at half the supply never saw it. An .ic on the SE driver's inner node shortened the pulse to 5 to 13 ps, and starting the supplies at 0 V lengthened it. The check now leaves out an SE pulse that ends before the first clock edge, when no access has begun; T3 and the step switches are judged over the whole run.

Controller on a tap that the chain did not build
   When the controller's S2 up-step reset moved to TAP32 for a trial, the shortened chain still ended that interval at TAP33, so the controller's TAP32 input floated. The standby bench's operating point failed with a singular matrix in the controller and the bench read 15.3 uA. The chain's generator now takes its taps from one list, and tests/test_generated.py checks that list against the taps of the controller netlist.

Startup bench past its time limit at ff
   With twelve simulations sharing eight cores, the startup bench at ff did not finish within its 60 minutes and gave no figure. Alone with four others it takes 34 to 37 minutes; its limit is now 120 minutes.

Slice decoder stand-in that slowed the word line
   The first cut of the slice's decoder merged the NOR inputs of the rows that no slice bench addresses into tied-channel devices. The enable's pfets then carried their whole gate capacitance, where in the macro they sit in a series stack that is off, and the word line fell about 140 ps later: WD fell 60 to 120 ps after the word line in 14 mismatch samples at ss, -40 C, against about 230 ps before. Those rows now keep their NORs and lose only their word-line drivers, and 14 samples at ss, -40 C give 120 to 231 ps.

Whole-macro runs too slow
   With ngspice's default sparse solver and a 20 ps print step, the read bench (115 ns) took 17.5 minutes. KLU, device bypass and a 0.5 ns print step brought it to about 100 s.

Baseline write energy six times too high
   The first energy run gave 9.5 pJ of bit-line charge per baseline write. WM had turned on again 2.5 ns after the write, with the precharge on, and stayed inverted for the rest of the run. With the 0.5 ns step and ngspice's default truncation-error tolerance, the simulator stepped across the falling edge of TAP40 in one 0.37 ns step and the toggle flip-flop clocked by it changed state. trtol=2 resolves the edges (tap times within 0.1 ns of trtol=1), and the toggle no longer fires.

Whole macro
-----------

No read at ff
   At ff, 1.98 V, 85 C every read of the first cut's macro bench returned 0, with 272 bit errors, and the read bench gave no clock-to-Q figure there. The reads were not at fault. Every write had failed (the bit cell entry above), and the cells had started at their metastable point and drifted to 0, so the failed writes read as the power-up state. With the new cell, the cell-like window stages and the written start state, the macro bench gives 0 bit errors at every corner and the read bench 2.46 ns at ff, 85 C (whole signoff run of this design, schematic).

Recycling write costs more than the baseline (attempt 1)
   The first cut's energy bench at tt gave 3.83 pJ a recycling word write against 2.97 pJ for the baseline (129%). With the new cell and controller it gave 3.80 pJ against 2.90 pJ (130.8%): L 656, P 206, W 1005 and R 1929 fJ with recycling, and L 1698, P 206 and W 997 fJ in the baseline. Recycling saved 1.04 pJ of bit-line charge, but the step switches, their local drivers and the step lines drew 1.93 pJ. The switches were sized to settle 92 fF in a 0.6 ns step, so each group switched tens of femtofarads of gate twice per write, and the six step-line pulses went over 25 um of wire in each group with 100 ps drivers.

Recycling write above the 45% row (attempt 2, open)
   The sizes came from the energy sweep (doc/design.rst, Energy sweep): step switches at a quarter of their width (T1 0.5 um, T3 1.5 um, T2 pfet 1.5 um) with the T2 nfet at half (7 um), the local step drivers and the step-line drivers at a quarter, and the four recyclers placed together beside the line drivers (step lines 10 um, the far group's bus 85 um in every group). The idle bus clamp of finding R18 came in with it. The energy bench at tt, with tanks started at their settled levels, gives 2.84 pJ against 2.89 pJ (98.4%): L 856, P 207, W 996 and R 785 fJ with recycling, and L 1690, P 206 and W 994 fJ in the baseline. R fell by 1.14 pJ, and L rose by 200 fJ because the narrow switches leave more of each step to the pull-down and the precharge. The row is still missed because the shared overheads P and W (1.2 pJ) are 41% of the baseline: even ideal steps with free switches would give 54% at 16 rows (doc/design.rst, Floor of the architecture). The wider T2 local driver that ends the T2-T3 overlap (above) later added 71 fJ to R, and the energy bench now gives 101.5% on the same sizes otherwise: L 876, P 207, W 994 and R 856 fJ against L 1692, P 206 and W 992 fJ (whole run of commit cbb7b57). The energy bench then drew its two windows' writes apart, and the recycling window flipped 70 cells against 61 in the baseline (finding R24). On the fair bench, which replays the same eight writes from the same array in both modes, attempt 2's sizes give 100.8%: L 876, P 207, W 994 and R 856 fJ against L 1713, P 207 and W 990 fJ (signoff sim of the energy bench at tt, schematic). The wider T1 and T3 switches and their drivers that mend the start-up of the tanks (above) give 103.2% on it: L 800, P 206, W 1000 and R 1008 fJ against L 1717, P 207 and W 997 fJ. With the held write precharge and the weaker clamp of finding R28 it gave 102.1% in the .ci/run of commit 739d3d9, and with the kit cells' extracted views and the buffered S3 down-step 103.1% in the .ci/run of commit f294fb4: L 858, P 207, W 1012 and R 1008 fJ against L 1794, P 204 and W 995 fJ.

Tanks lend charge in the energy window
   Started at exactly k VDD/4, the first cut's tanks changed their net charge by 1.64% of the baseline energy over the eight measured writes, against the 1% that the energy_tank_drift row allows, and the summed drift could hide opposite changes on two tanks (finding R19). The energy bench now starts every tank at the level that the startup bench reached after 128 writes from empty tanks at tt (0.383, 0.814 and 1.347 V), and prints the largest change of any rail and the change of the energy the tanks store. With attempt 2 the net drift is 0.041%, the largest rail change 0.70 mV and the stored energy change 0.022% of the baseline energy (energy bench at tt).

Power above the row (open)
   Alternating writes and reads at 50 MHz drew 230 uW at tt in the first cut (power bench, after two warm-up pairs), drew 220 uW with the new cell and controller, and draw 196 uW with the recycler of energy attempt 2 (write 2.81 pJ on VDDB against 3.77). The probed power bench gave 190.1 uW in the .ci/run of commit 739d3d9 and 199.2 uW in that of commit f294fb4, with the kit cells extracted and 20 fF on each Q. The timing chain drew about 0.9 pJ an access in the first cut, the new cell's read swing is about 800 mV at tt (430 mV before), and the recycling write costs more than planned.
