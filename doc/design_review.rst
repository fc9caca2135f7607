Design review findings
======================

The plan was reviewed before design work by reviewers who worked concrete cases through it. The table keeps each finding in the project's terms, with the fix that the design carries and the run that covers it. A second review of the plan and the specification added the cases C1 and C2, and the benches on the kit cells' extracted views added C3.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 32 22

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - R1
     - high
     - The write-energy budget left out line charges. With 20 fF a line, the six step pulses and eight toggling DQ lines alone put the ratio at 69 to 83% against the 45% row.
     - Budget rebuilt from every gate and wire. Recyclers sit at the spine (step lines under 25 um), data registers at the column I/O, and VDDB is split inside the core into VDDBL, VDDBP, VDDBW and VDDBR so that L, P, W and R are measured on their own sources.
     - energy bench at tt (energy_ratio), which prints each part in both modes
   * - R2
     - high
     - A word line open while the bus sat on T1 drained 16 to 35 fC a write from T1, which then settled 13 to 15% of VDD low.
     - The word line opens half a slot after WD and closes a slot and a half before the up-step to T1 (WL_EN TAP19 to TAP22, WD TAP18 to TAP25, S1 from TAP26).
     - startup bench at every corner (tank_startup), a repeated word and then alternating inverse words, outside CI (``make startup``); the controller testbench checks that WL_EN lies inside WD; the rows wd_after_word_line and s1_after_word_line (macro bench, every corner) and the order rows of every bench in CI hold the written word line below 0.1 V before WD falls and before the S1 up-step
   * - R3
     - high
     - One shared pull-down sized only to settle the bus fought four flipping cells and held the bus near 0.56 V, above the write trip at fs, -40 C.
     - The pull-down (2 um) and the mux nfets (3 um) hold the bus at or below 52 mV while four cells flip at every corner, and at 42 mV at fs, -40 C, against the first cut's write trip of 0.51 V there (group slice with ideal enables). The present cell's trip there is 0.54 V.
     - the rows bus_open_word_line (macro bench, every corner) and column_bus_open_word_line (column bench, 100 mismatch samples at ss, -40 and 85 C) hold the written group's bus to 0.2 V while the written row's word line is above half the supply
   * - R4
     - high
     - Enables decoded from tap levels were cut short at ss, where the sequence outlasts the clock's high time.
     - The controller sets each enable on the rising edge of its set tap and holds it reset while its reset tap is high, and the chain carries a START pulse that ends at TAP8.
     - controller testbench at t_u of 0.4 and 0.86 ns and clock duty of 40 and 60%; startup bench at ss
   * - R5
     - high
     - Minimum-width mux and T2 gates stall near mid-rail at ss, 1.62 V, -40 C, so T2 charges only to 0.66 V and T1 and T3 settle 6% off.
     - The plan's fix, wide nfets in the mux and the T2 gate, does not close the dead band in the kit's models: ``make r5`` gives 710 kOhm at 0.915 V with a 14 um T2 nfet, and 28 um changes nothing. The case stays open.
     - ``make r5`` on-resistance sweep at ss, 1.62 V, -40 C (outside CI); startup bench at ss, outside CI
   * - R6
     - medium
     - The sf and fs corners ran at their easy temperatures.
     - The corners run sf at 1.62 V, 85 C (read stability) and fs at 1.62 V, -40 C (write-ability).
     - function rows at sf and fs; the opposite temperatures are a crossing run, not yet made
   * - R7
     - medium
     - A read that held the word line open until SE let a strong cell empty its bit line, and the write allocation was below the recycling write alone.
     - The read word line closes as SE fires, and the power budget is rebuilt per part.
     - power bench at tt, which prints VDD and VDDB energy per write and per read
   * - R8
     - medium
     - Start-up runs of 256 writes took longer than signoff's default time-out.
     - The start-up row runs 128 writes, and every bench records its time per simulated cycle and sets its minutes with margin.
     - run times recorded in the README
   * - R9
     - medium
     - Twelve 1 pF tanks need about 6,400 um2 with their spacing, more than the array.
     - The tanks cover each group, array and periphery together, and extend beside it.
     - group layout, not drawn yet
   * - R10
     - low
     - The controller's registers and chain ran on every clock edge whatever EN was, about 30 uA at 50 MHz.
     - The controller gates its clock and the chain with EN through the kit's clock-gate cell.
     - standby bench at ff: 0.094 uA with the clock stopped, 0.52 uA with the clock running and EN low
   * - C1
     - high
     - After a write, the WE register of the next read settles about 0.35 ns after the gated clock, near the first tap, so WM could be set during the read.
     - Slot 1 starts at TAP4, two taps (one slot) after the chain starts, so every tap-timed decision comes at least 0.8 ns at tt after the registers are clocked. The STA constraints on the taps wait for the controller's flow.
     - every whole-circuit bench runs the synthesised controller on transistors; the slack rows are pending with the flow
   * - C2
     - medium
     - The energy bench starts its tanks at exactly k VDD/4, so charge that the tanks lend during the measured writes can read as saved energy.
     - The energy bench prints tank_drift_pct, the tanks' net charge change over the measured writes times VDD as a share of the baseline energy, and the project's row energy_tank_drift holds it to 1%.
     - energy bench at tt (energy_tank_drift)
   * - C3
     - high
     - Extracted kit cells: the read word line, one flip-flop set at TAP6 and reset at TAP8, left a runt under mismatch at ss, 85 C, and a read failed.
     - Read window decoded from the taps, S3's down reset buffered.
     - column_bl_diff_each_sample
   * - R11
     - high
     - The first landing's recycling write drew 129% of its baseline at tt. The six step-line pulses and the mid-rail T2 gate dominate part R, and the shared overheads P and W are as large as L at 16 rows, so a one-group study put the floor of the architecture at 60 to 67% even with free switches.
     - In part. Attempt 2 took its sizes from an energy sweep of one group (step switches, their local drivers and the step-line drivers at a quarter, the T2 nfet at half) and put the four recyclers together beside the line drivers: 98.4% at tt, from 130.8%. The floor analysis (doc/design.rst) puts the architecture at 54% at 16 rows even with ideal steps and free switches, because P and W are 41% of the baseline. Attempt 3 is still to be made.
     - energy bench at tt; ``make energy-sweep`` outside CI, its results in doc/design.rst; the row is pending (tayro:spec:energy_ratio, attempt 2 of 3)
   * - R12
     - high
     - Every write failed at ff, 1.98 V, 85 C. The long-channel cell drove about 2.5 times less current hot than cold, while the chain's taps hardly changed with temperature, so the falling node reached only 0.37 V before the word line closed.
     - A 6T cell with 0.5 and 0.6 um channels (cell ratio 2.0, pull-up ratio 0.83) set at sf, 85 C and fs, -40 C, and chain stages 20 to 23 made like the cell, so the write window (TAP19 to TAP22) follows the cell's current. A 4-sigma cell writes in 151 ps at ff, 85 C and 168 ps at fs, -40 C (scratch decks with mismatch), against write word lines of 0.75 ns and 1.05 ns (margins bench).
     - macro bench at every corner (function) and read bench at every point (access_time) in CI; the column bench under mismatch at ff, 85 C and fs, -40 C as the project rows column_write_ff and column_write_fs, and the margins bench at every corner, both in benches/long.toml
   * - R13
     - high
     - Every bench started its cells at the metastable point, because gmin stepping drops .nodeset, so a failed write read as the power-up state.
     - Every whole-circuit bench sets both nodes of every cell with .ic from a written pattern, and benches/measure.py counts the cells with a node further than 10% of the supply from a rail where the measured window opens.
     - the rows macro_start_state, read_start_state, energy_start_state, power_start_state and standby_start_state in CI, and column_start_state, margins_start_state and startup_start_state in benches/long.toml, each at most 0 cells
   * - R14
     - high
     - Each enable was the XOR of toggle flip-flops, so one extra or missed tap edge inverted it until reset.
     - One flip-flop per enable, set on its set tap and held reset by its reset taps, and every enable cleared while TAP40 is high and at the start of every access. The maximum time step is 50 ps, which puts at least five points in the shortest enable at ff. benches/measure.py fails a run in which an enable is high at a clock edge or changes a wrong number of times in an access.
     - controller testbench with eight lost or extra tap pulses on the RTL and the synthesised netlist (make test); the sequence rows of every whole-circuit bench (macro_sequence and the others) at every corner they run
   * - R15
     - high
     - A whole-macro run took 28 to 30 s per cycle and 3.5 GB, CI took 82 minutes, and three binding rows and a goal never ran in CI.
     - In part. The critical slice keeps the far group, the chain and drivers, the word-line drivers of the rows that its benches address (0, 9 and 15) with the other rows' NORs as loads, and a controller netlist without the nearer groups' data registers (714 transistors against 1,044), with the nearer groups as 46 merged stand-in devices: 1,820 transistors in all against 3,862 in the macro's core. Every bench but the standby bench now starts with uic from its .ic lines, as the operating point with an .ic on every cell took about 35 s of each slice run and 200 s of each whole-macro run (doc/failures.rst). A .ci/run with the start-up bench in it would have ended about 110 minutes in, as signoff starts its five runs (34 to 37 minutes each) after the seven whole-macro runs, and the column bench's 200 samples (about 73 s each with seven at once, about 230 core-minutes) would take CI past 120 minutes on this 8-core machine, so both stay outside CI (``make startup``, ``make column``). A whole-macro run still evaluates the controller and the chain in every cycle, about 50 minutes for the macro bench's 97 cycles, and the targets of 25 minutes for it, 30 s for a column sample and 20 minutes for a start-up corner are missed. R33 then brought the column bench into CI.
     - run times, time a simulated cycle and core-minutes in the README; tests/test_stimulus.py checks that the slice's benches address only the rows that it drives; the column rows and tank_startup pending with the figures of ``make column`` and of the startup bench
   * - R16
     - medium
     - Power was 230 uW at tt against 100 uW, from the word lines' long-channel access gates, the timing chain and a read swing of about 430 mV.
     - In part. The cell has a third of the word-line load, but the read swing is about 800 mV at tt (column deck without mismatch), since the shorter cell conducts more in the two-tap read pulse. A chopped read word line halved it but failed a read under mismatch at ff, 85 C and was withdrawn (doc/failures.rst). Lighter taps and a shorter read swing are not made yet.
     - power bench at tt (196 uW with the attempt-2 recycler, 220 uW before); the row is pending (tayro:spec:power)
   * - R17
     - medium
     - The critical slice drives the shared lines into a quarter of their load, so SE rises about four times faster than in the macro.
     - Every shared line of the slice (PRE_N, WM, SE, WD, S1 to S3 and each word line that the slice drives) carries the nearer groups' input devices, merged into one device of their summed width for each kind, and their wire. In two scratch copies of the column deck at tt on the design of commit a8e31aa, with the kit cells' schematic netlists, the 61 edges of the shared lines in the slice lie 7 ps earlier to 45 ps later than the macro's (a tap is 204 ps), and the bit-line differential at SE is within 1%.
     - column bench (column_mismatch, bl_diff_cold, bl_diff_hot and their rows, pending while the bench is outside CI); read and startup benches in CI; the comparison in doc/design.rst (Composition)
   * - R18
     - medium
     - The tanks are not held when idle. T2 charged at 6.4 nA at ff, 85 C through the floating bus and its switch.
     - A pfet clamp from the bus to ground, gated by T2, holds the idle bus about a threshold above T2, so that no switch conducts. The standby bench prints the mean current into each tank over its stopped-clock window, with device bypass off. The droop rate and the cost of re-settling wait for the datasheet.
     - standby bench at ff: the project row standby_tank_current, at most 0.1 nA (0.0025 nA on T2)
   * - R19
     - low
     - The drift check sums the signed changes of all twelve tanks, so a rise on one tank and a fall on another read as no drift.
     - The energy bench starts every tank at the level that the startup bench reached after 128 writes from empty tanks at tt, and prints the largest change of any rail (tank_rail_change_mv) and the change of the energy that the tanks store as a share of the baseline energy (tank_energy_pct) beside the summed drift.
     - energy bench at tt: energy_tank_drift 0.041%, largest rail change 0.70 mV, stored energy change 0.022%
   * - R20
     - medium
     - No bench read back a baseline write, in which WD starts one tap before the word line while the bus is still falling.
     - The macro bench writes the inverse checkerboard, which flips every cell, with RCY_EN low and reads it back.
     - macro bench at every corner (function)
   * - R21
     - high
     - The start-up row had never run to its end, while the energy bench started its tanks at levels attributed to it, and the idle bus clamp is fully on while the tanks are empty.
     - In part. The startup bench runs 128 writes from empty tanks at every corner with the clamp, outside CI (``make startup``), where a whole run with it would end about 110 minutes in. The first full runs gave 5.51% at tt, 9.21% at ss, 5.22% at ff, 3.83% at sf and 10.62% at fs. With the T1 switch at 1 um, T3 at 3 um and the down-steps one tap earlier, they gave 3.85%, 7.63%, 7.47%, 2.81% and 8.27%, and with R28's repair they gave 3.50%, 7.54%, 4.54%, 2.60% and 8.22%, with T2 the farthest rail at ss and fs. With the kit cells' extracted views and the buffered S3 down-step (commit f294fb4) they give 6.28%, 9.66%, 5.33%, 4.67% and 10.19%, with T2 the farthest rail at every corner (doc/design.rst, Start-up of the tanks). The tt rails of the R28 runs (0.467, 0.837 and 1.300 V) are the energy bench's and the demo's start levels; the present design settles at 0.477, 0.787 and 1.310 V. The locked row tank_startup now reads the model's figure, and the model is not built; the transistor figure keeps its own row (startup_tank_error in benches/long.toml), missed but at sf and pending with those figures.
     - startup bench at every corner, outside CI (startup_tank_error pending with its figures; startup_start_state, startup_sequence and startup_order met in those runs)
   * - R22
     - high
     - The sequence check counted edges at clock edges only, so an overlap of two step switches, an up-step while the word line was open, or the precharge on during S3 or SE passed unseen.
     - benches/measure.py checks, in every run of every bench, that no two of T1, T2, T3 and the pull-down of the far group conduct together (a gate counts as on past half the supply toward its on rail), that the written word line is below 0.1 V before WD falls and before the S1 up-step, and that the precharge is off while S3's switch or SE is on, and prints the smallest switch hand-over. The check found the read precharge back on for the last 0.34 ns of SE at tt, now moved to TAP17, two taps after SE falls, and T2 still on as T3 turned on in the up-step at ff and sf (-7 and -5 ps), now turned off by a wider local driver (32.7 ps of gap at ff on the column bench).
     - the order rows of every bench in CI (macro_order at every corner and the others at their corners), wd_after_word_line and s1_after_word_line at 0.1 V on the macro bench at every corner, column_order under mismatch at ss outside CI; pytest cases with swapped and overlapping edges (tests/test_measure.py)
   * - R23
     - high
     - The write fight had no row, was taken while WD and WL_EN were high rather than while the word line was open, and the README's figures were read by eye from tables.
     - The benches measure the written group's bus while the written row's word line is above half the supply, the highest over every write and every saved group, and bus_wd_max_v is gone. The limit is 0.2 V, well under the cell's 0.54 V write trip at fs, 1.62 V, -40 C.
     - bus_open_word_line (macro bench, every corner, in CI) and column_bus_open_word_line (column bench under mismatch at ss, -40 and 85 C, outside CI)
   * - R24
     - medium
     - The energy bench compared different writes, because its two windows drew their own addresses and data, and the recycling window flipped 70 cells against 61 in the baseline.
     - The baseline's eight warm-up writes put back the words that the recycling window found and end with the recycling window's last warm-up write, and its eight measured writes repeat the recycling window's. Both windows flip the same 70 cells and toggle the same 74 data and address inputs. On this bench attempt 2's sizes give 100.8% (recycling 2933 fJ, baseline 2910 fJ a word write), against 101.5% on the old one.
     - energy bench at tt (energy_ratio); tests/test_stimulus.py checks equal flips and toggles
   * - R25
     - high
     - The floor analysis (54% at 16 rows) leaves out R and the step residue and counts the undriven bit line as recyclable, while a one-group study with realistic switches reached 83.5% at best.
     - Not made yet. The floor section of doc/design.rst still gives the 54% of the ideal-step analysis, and energy attempt 3 with the sweep at ss and ff is not made. The T1 1 um and T3 3 um of that study's best combination came in for the start-up of the tanks, and they raise the ratio on the fair energy bench from 100.8% to 103.2% with the other sizes of attempt 2.
     - none yet; energy_ratio pending as attempt 2 of 3 with the fair energy bench's figure
   * - R26
     - medium
     - Power at tt was 196 uW against 100, and its parts had been measured once with a probe on every block's supply in a scratch copy of the power bench.
     - In part. The power bench runs the macro with a zero-volt probe on each block's supply pin and prints each block's energy per write and per read, and measure.py fails the run when the probes miss their supply's total by more than 0.5%. The power attempt itself is not made yet.
     - power bench at tt (power row pending, with the table in the README); tests/test_measure.py and tests/test_generated.py
   * - R27
     - medium
     - The slice overstated the WD margin after the write word line at ff (41.6 ps on the slice against 22.6 ps on the whole macro), and the margin was taken on the WD line, not at the pull-down it protects.
     - The margin is now also taken at the far group's pull-down gate: from the written word line below 0.1 V to the gate falling below 0.83 V, the highest level at which the pull-down still holds the bus (its threshold at fs, -40 C, plus 4 sigma). The line's figure stays beside it. The slice's edges are compared with the whole macro's at tt, ss and ff in doc/design.rst (Composition), with the offset stated beside the margins judged on the slice. In the .ci/run of commit 739d3d9 the pull-down gate's margin was 159.7 ps at ff on the whole macro (36.6 ps on the WD line), and at ss under mismatch its mean was 447.3 ps (sigma 40.8) at -40 C and 404.8 ps (sigma 32.6) at 85 C, about 11 and 12 sigma from zero, so the design was not moved. No corner but ss has mismatch runs in CI. Outside CI, ``make column`` on commit 9c54d3d put the pull-down gate's margin at 151.8 to 203 ps in 20 mismatch samples at ff, 85 C, and at 241.6 ps or more (mean 288.0, sigma 24.1) in 20 at fs, -40 C, with no bit or order error.
     - rows wd_gate_after_word_line and s1_gate_after_word_line (macro bench, every corner) and column_wd_gate_after_word_line and column_s1_gate_after_word_line (column bench, 100 mismatch samples at ss, -40 and 85 C), in CI; the slice against macro comparison in doc/design.rst
   * - R28
     - high
     - The idle clamp drained the bus between writes, so the S3 down-step started near 1.87 V at ff and T3 lost about 14 mV a write, which set T3's start-up error at ff.
     - A write holds the precharge one tap past WM on (PRE_N rises at TAP5), and the clamp is 0.42/2 um in place of 1/0.25 um, which had drawn tens of microamperes against the precharge. The bus is at 1.95 V when S3 turns on at ff, and T3 loses 4.9 mV a write (column bench at ff). The start-up error at ff fell from 7.47% to 4.54%. The idle tank current at ff rose from 0.0025 to 0.061 nA, under the 0.1 nA of standby_tank_current.
     - startup bench at every corner (``make startup``, outside CI); standby_tank_current (standby bench at ff, CI)
   * - R29
     - high
     - The ordered-edge check counted every switch as on from half the supply, while the pull-down, T1 at the start of the up-step and the precharge pfet conduct from about a threshold off their source, so real overlaps could pass.
     - Each device is judged from its own threshold above (nfet) or below (pfet) the node at its source: the lower or higher of the bus and the tank for T1, T2 and T3, VSS for the pull-down and the sense amplifiers' tails, VDDBL for the precharge. The thresholds are the lowest of the five corners at 85 C less 4 sigma of the kit's mismatch (benches/measure.py). The check also prints the least gap between the precharge and a T3 or SE pulse. An SE pulse that ends before the first clock edge is left out, because the uic start lifts SE above the tail's threshold for up to 0.1 ns while the idle precharge is on, before any access.
     - the order rows of every bench in CI; pytest cases with a 0.4 V threshold device that the rule at half the supply passes and this one fails (tests/test_measure.py)
   * - R30
     - medium
     - The pending reasons of the column rows said that CI ran the start-up runs, which it did not.
     - The column bench runs in CI, so its rows left the pending list. Every reason in signoff/pending gives the figure, the run that made it and why the row is unmet.
     - signoff/pending, printed by every CI run
   * - R31
     - medium
     - The uic start left every bus at 0 V under full tanks, so the first write's S3 down-step took charge out of T3, and the energy bench's tank drift rose from 0.11% to 0.40%.
     - Every uic bench starts each bus at VDD, where a write leaves it as WM turns off (tests/cases, from scripts/gen_stimulus.py). On the column bench at ss the first write's T3 change moved from -23.1 to +6.7 mV at -40 C, against +6.3 mV in the second write; on the energy bench at tt the drift fell from 0.50% to 0.26% (runs of the design with the 0.42/2 um clamp).
     - energy_tank_drift (energy bench at tt, CI); tests/test_stimulus.py checks a bus .ic in every uic bench
   * - R32
     - low
     - doc/design.rst held the start-up bench's tank figures in its margins table and gave T1 0.5 um and T3 1.5 um where the netlist has 1 and 3 um.
     - Both corrected; the margins table was rerun on the design of commit f294fb4.
     - doc/design.rst, read against cells/tayro_recycler.sp
   * - R33
     - high
     - CI could not hold every locked row: the column bench and the start-up bench ran outside it.
     - The column bench joins CI with its 200 samples and the 1.5 V stretch row; the two whole-macro runs at 1.5 V leave CI (``make macro-1v5``), the timing chain keeps only the controller's taps, the standby bench runs 180 ns in place of 700, and the slice benches' lead-in is 10 ns. The 128-write start-up is left to the model, which is not built yet; the transistor start-up stays a make target with its own row in benches/long.toml. The .ci/run of commit 739d3d9 on a clean clone held every locked row but those of parts not built yet in 72 minutes and 497 core-minutes on this 8-core machine.
     - the CI run time and core-minutes in the README
   * - R36
     - high
     - The 90-minute estimate added run times measured alone, while runs that share the machine are bound by memory.
     - The CI time is measured on a clean clone of the commit, with its core-minutes, and recorded in the README with the cost of each bench at CI's rates: 72 minutes and 497 core-minutes for commit 739d3d9, of which the macro bench took 261 and the column bench's 202 runs 185.
     - the CI run time and core-minutes in the README
