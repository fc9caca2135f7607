# Tayro

Tayro is a 16-word by 16-bit single-port SRAM macro on SKY130 (nfet_01v8 and pfet_01v8) whose writes recycle bit-line charge. The sixteen columns form four groups of four, and each group has one write bus and three tank rails, T1, T2 and T3, near VDD/4, VDD/2 and 3VDD/4, each held by a 1 pF cap_mim_m3_1 capacitor. A bit line that must go low steps down through T3, T2 and T1 before the pull-down takes it to ground, and steps back up through the same rails before the precharge restores VDD. The supply gives only the last quarter of each swing. With RCY_EN low the controller never enables a step, and the same netlist is the full-swing baseline.

```
 CLK EN ──► tayro_ctrl: clock gate, START ──► tayro_timing ── TAP1..TAP40 ──► tayro_ctrl: enable flops
 RST_N WE RCY_EN A[3:0] D[15:0] ──► tayro_ctrl registers (sky130_fd_sc_hd, VDDC)

 tayro_ctrl ── PRE_N WM S1 S2 S3 WD ──► tayro_drivers (VDDB) ──┐
            ── WL_EN SE AQ[3:0] ──────► tayro_drivers (VDD) ───┼──► tayro_row_decoder ── WL[15:0]
            ── DQ[15:0] ───────────────────────────────────────┤
        ┌──────────────────────────────────────────────────────┴──────────────────────┐
        │ tayro_group x 4: 16 x 4 tayro_bitcell; per column tayro_precharge,          │
        │ tayro_write_mux, tayro_sense_amp; one tayro_recycler with T1 T2 T3 tanks    │
        └─────────────────────────────────────────┬───────────────────────────────────┘
                                                  Q[15:0]
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| CLK | input | 50 MHz clock; an access starts at its rising edge |
| RST_N | input | controller reset, active low, asynchronous assertion |
| EN | input | access enable, sampled at the rising edge; low gates the clock |
| WE | input | 1 for a write, 0 for a read |
| RCY_EN | input | 1 for recycling writes, 0 for the full-swing baseline |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, held until the next read |
| VDD, VDDB, VDDC | supply | array and periphery, bit-line and write path, controller; tied together in use |
| VSS | ground | |

## Results

All figures come from schematic simulation (ngspice, the kit's models, estimated wire loads). Nothing is drawn or extracted yet, and the model is not built. The rows of the macro, energy, read, standby and power benches come from one `.ci/run` of commit b711116 on a clean clone on this machine (8 cores, SIGNOFF OPEN, exit 0); the rows of the column and startup benches, which run outside CI, from `signoff sim` runs of the same circuits (`make column`, and the startup bench at every corner), and the crossings from `make crossings` (doc/design.rst). Every bench but the standby bench starts with uic from its `.ic` lines (doc/design.rst, Simulation settings).

| Row | Limit | Result (schematic) | Run |
|---|---|---|---|
| function_typical | 0 bit errors at tt | 0 (met) | macro bench, tt, CI |
| function | 0 bit errors at every corner | 0 at tt, ss, ff, sf and fs (met) | macro bench, CI |
| function_1v5 (stretch) | 0 bit errors | 0 at -40 and 85 C (met) | macro bench, tt, 1.5 V, CI |
| energy_ratio | at most 45% | 103.4% (recycling 3019 fJ, baseline 2920 fJ a word write), attempt 2 of 3 (missed) | fair energy bench, tt, CI |
| energy_ratio_stretch | at most 35% | 103.4% (recycling 3019 fJ, baseline 2920 fJ a word write) (missed, gates nothing) | fair energy bench, tt, CI |
| energy_tank_drift | at most 1% | 0.40%, largest rail change 8.4 mV (met) | fair energy bench, tt, CI |
| access_time | at most 8 ns | 5.77 ns worst (ss, -40 C); tt 3.51 and 3.37 ns, ss 5.77 and 5.20, ff 2.48 and 2.48, sf 5.40 and 4.27, fs 4.42 and 4.20 ns at -40 and 85 C (met at all ten points) | read bench on the slice, CI |
| standby | at most 3 uA | 0.152 uA (met) | standby bench, ff, CI |
| standby_tank_current | at most 0.1 nA | 0.0025 nA, the largest of any tank (met) | standby bench, ff, CI |
| power | at most 100 uW | 203.2 uW (missed), per block below | probed power bench, tt, CI |
| column_mismatch | 0 bit errors in 100 samples at ss, -40 and 85 C | 0 in all 200 (met, outside CI) | column bench, ss, `make column` |
| bl_diff_cold, bl_diff_hot | mean at least 60 mV | 1336.5 mV (sigma 83.7) at -40 C, 713.2 mV (sigma 67.6) at 85 C (met, outside CI) | column bench, ss, `make column` |
| bl_diff_margin_mv (goal) | mean minus 4 sigma at least 60 mV | 442.8 mV, at 85 C (met, outside CI) | column bench, ss, `make column` |
| tank_startup | at most 5% of VDD | 3.85% at tt, 7.63% at ss, 7.47% at ff, 2.81% at sf, 8.27% at fs (missed at three corners, outside CI) | startup bench, every corner |
| model_agreement, ctrl_bench, ctrl_route, ctrl setup and hold | | not built yet (pending) | |
| ctrl_reset | 0 unknown outputs | 0 (met) | Icarus reset test, CI |
| start state and sequence rows | 0 cells off a rail, 0 sequence errors | 0 in every run of every bench (met) | every bench |
| order rows (macro_order and the others) | 0 order errors | 0 in every run (met); in the column bench's 200 samples at ss, smallest switch hand-over 102.1 ps at -40 C and 56.8 ps at 85 C | every bench |
| wd_after_word_line | at least 0 | 72.6 ps at tt, 145.9 at ss, 20.0 at ff, 154.9 at sf, 65.5 at fs; 205.4 and 154.4 at tt, 1.5 V, -40 and 85 C (met) | macro bench, CI |
| s1_after_word_line | at least 0 | 306.5 ps at tt, 545.9 at ss, 174.6 at ff, 410.2 at sf, 402.1 at fs; 635.8 and 489.4 at tt, 1.5 V (met) | macro bench, CI |
| bus_open_word_line | at most 0.2 V | 0.091 V at tt, 0.068 at ss, 0.114 at ff, 0.080 at sf, 0.072 at fs (met) | macro bench, CI |
| column_bus_open_word_line | at most 0.2 V | at most 0.071 V at -40 C and 0.080 V at 85 C in 200 samples at ss (met, outside CI) | column bench, `make column` |
| column_write_ff, column_write_fs | 0 bit errors under mismatch | 0 in 20 samples at ff, 85 C and in 20 at fs, -40 C, with no order error; smallest hand-over 41.4 ps and smallest WD margin 15.9 ps at ff (met, outside CI) | column bench, `make column` |
| startup_start_state, startup_sequence, startup_order | 0 | 0 at every corner (met, outside CI) | startup bench |

The column, read and start-up benches run on the critical slice: the far group with the timing chain, line drivers, the word-line drivers of the rows that its benches address and a controller netlist that keeps the far group's data registers only, and merged stand-ins for the nearer groups on every shared line and word line (doc/design.rst, Composition). Its 61 edges of the shared lines lie 7 ps earlier to 45 ps later than the whole macro's at tt, and its bit-line differential at SE is within 1% of the macro's.

Write energy per word by part at tt (fair energy bench, the CI run of commit b711116):

| Part | Baseline | Recycling |
|---|---|---|
| L: bit lines and buses (VDDBL) | 1717 fJ | 806 fJ |
| P: PRE_N line (VDDBP) | 207 fJ | 207 fJ |
| W: mux selects, WM and WD lines (VDDBW) | 996 fJ | 999 fJ |
| R: step switches and lines (VDDBR) | 0 fJ | 1007 fJ |

Both windows of the energy bench write the same eight words from the same array, so they flip the same 70 cells. Recycling saves 0.91 pJ of bit-line charge, and the step switches, their local drivers and the step lines cost 1.01 pJ, so the recycling write draws 103.4% of the baseline (3019 against 2920 fJ). With the operating-point start of commit f2be8b2 the same bench gave 103.2% and a tank drift of 0.112%; from the uic start, where every bus starts at 0 V, the drift over the measured window is 0.40% and the largest rail change 8.4 mV, within the 1% of energy_tank_drift. Attempt 2's sizes gave 100.8% on this bench (L 876, P 207, W 994 and R 856 fJ against L 1713, P 207 and W 990 fJ, operating-point start). The wider T1 and T3 switches that mend the start-up of the tanks save about 70 fJ of L and cost about 150 fJ of R. The floor of the architecture (54% at 16 rows even with ideal steps and free switches, because P and W are shared by both modes) is in `doc/design.rst`. The open rows and their reasons are listed in `signoff/pending`.

Power by block at tt (probed power bench, the CI run of commit b711116), in fJ an access and uW over alternating writes and reads at 50 MHz:

| Block | Write | Read | Power |
|---|---|---|---|
| timing chain | 1097 fJ | 1092 fJ | 54.7 uW |
| precharge (VDDBL) | 770 fJ | 957 fJ | 43.2 uW |
| decoder and word-line drivers | 363 fJ | 351 fJ | 17.8 uW |
| recyclers' step drivers and switches (VDDBR) | 599 fJ | 2 fJ | 15.0 uW |
| muxes, pull-down drivers and clamp wells (VDDBW) | 528 fJ | 1 fJ | 13.2 uW |
| PRE_N driver | 206 fJ | 208 fJ | 10.3 uW |
| cells and sense amplifiers (VDD) | 113 fJ | 299 fJ | 10.3 uW |
| SE driver | 0 fJ | 402 fJ | 10.1 uW |
| S1, S2 and S3 line drivers | 407 fJ | 0 fJ | 10.2 uW |
| WM driver | 360 fJ | 0 fJ | 9.0 uW |
| WL_EN driver | 92 fJ | 91 fJ | 4.6 uW |
| WD driver | 114 fJ | 0 fJ | 2.9 uW |
| AQ0 to AQ3 drivers | 41 fJ | 34 fJ | 1.9 uW |
| controller (VDDC, outside the row) | | | 94.3 uW |

The probes add up to the VDD and VDDB totals within 0.5%, which measure.py checks in every run.

## Run time

The `.ci/run` of commit b711116 took 87 minutes on this machine (8 cores) and 491 core-minutes of user time, with signoff running seven simulations at once. Bench run times in it, and in the runs outside CI of the same circuits (one ngspice thread a run; a whole-macro run holds about 2.9 GiB and a slice run about 1.4 GiB):

| Bench | Circuit | Simulated | Wall time a run | Time a simulated cycle | Core-minutes | Minutes set |
|---|---|---|---|---|---|---|
| macro | whole macro | 96.75 cycles | 52.1 to 61.8 min | 32 to 38 s | 401 (7 runs) | 120 |
| energy | whole macro | 32.75 cycles | 23.5 min | 43 s | 23 | 40 |
| power | whole macro (probed) | 36.75 cycles | 25.3 min | 41 s | 25 | 45 |
| standby | whole macro | 35 cycles, mostly idle, operating-point start | 21.9 min | 37 s | 22 | 40 |
| read | slice | 5.75 cycles | 1.8 to 2.5 min | 19 to 26 s | 20 (10 runs) | 15 |
| column (outside CI) | slice | 4.0 cycles | 1.2 to 1.4 min, median 1.2, seven at once | 18 s | 230 (200 runs) | 10 |
| startup (outside CI) | slice | 128.75 cycles | 34 to 37 min, five at once | 16 to 17 s | 177 (5 runs) | 60 |
| demo (outside CI) | whole macro | 4.75 cycles | 191 s with seven column runs beside it | | | 20 |

The seven whole-macro runs of the macro bench start together and end 52 to 62 minutes later, and signoff starts the power run after them and the reads, so it ends the run. Until this design every run began with an operating point, in which ngspice cleared the matrix row of each `.ic` node (every cell's two nodes) in each of several hundred iterations: about 35 s of a slice run and about 200 s of a whole-macro run, which the notes had put down to setting up the kit's models (doc/failures.rst). With the uic start a column sample takes about 68 s alone against about 100 s, and a four-cycle run of the whole macro 171 s; the whole-macro runs of the macro bench in CI took 52 to 62 minutes, as before, within the spread of seven runs sharing the machine's memory. After the start, a cycle costs about 5 Newton iterations a time point on 50 ps steps, and a profile of one column run (perf, ngspice without symbols) put about 60% of the transient in one region of ngspice's code, most likely the device model, and no other part above 20%; none of the simulator settings tried changed the iterations by more than 12% (doc/design.rst). So the time a cycle follows the number of devices: 3,862 in the macro's core, 1,820 in the slice, of which the controller (1,044 and 714) and the 40-tap chain (328) switch in every cycle.

| Target (issue 15) | Limit | Measured |
|---|---|---|
| macro bench at ss, one thread | 25 min | 58 min with seven runs at once (missed) |
| column mismatch sample | 30 s | about 73 s with seven at once, 68 s alone (missed) |
| startup bench, one corner | 20 min | 34 to 37 min with five at once (missed) |
| whole CI on this machine | 60 min, aiming at 30 | 87 min without the column and startup benches (missed) |
| CI core-minutes, for a 2-core machine | about 220 | 491 (missed) |
| `make demo` | a few minutes | 191 s (met) |

A whole run with the startup bench in CI would end about 110 minutes in, and the column bench's 200 samples would add about 35 minutes more, past CI's 120 (signoff/pending). On a machine of 2 cores this CI would take about 4.1 hours.

## Building and testing

`make` builds everything from source: the controller's kit-cell netlists (Yosys, then `scripts/ctrl_netlist.py`, once whole and once for the critical slice), the generated netlists and the bench stimulus. `make demo` runs a short bench on the whole macro at tt in about 3 minutes: a recycling write and a baseline write, each read back, printing the words written and read and the energy that VDDB gives each write. `make test` runs the pytest tests, the controller's Icarus testbench on the RTL and on the synthesised netlist, and then `signoff run` whole on each configuration in `signoff/`.

Outside CI, `make startup` runs the startup bench at every corner, `make crossings` the column and read benches at the six crossings of the corners (`benches/crossings.toml`), `make column` the column bench under mismatch at ss, ff and fs, `make margins` the margins bench at every corner, `make r5` the on-resistance sweep of the mux and T2 gates at ss, 1.62 V, -40 C, and `make energy-sweep` the energy sweep of one group at tt.

The project needs `signoff`, the sign-off command installed on this machine, beside ngspice, Yosys and Icarus Verilog. Its last line is the verdict, and only SIGNOFF PASS is signed off. Items not met yet are listed with their reasons in `signoff/pending`, which CI prints.

The design notes are in `doc/design.rst`, the review findings in `doc/design_review.rst` and the failures met on the way in `doc/failures.rst`.
