# Tayro

Tayro is a 16-word by 16-bit single-port SRAM macro on SKY130 (nfet_01v8 and pfet_01v8) whose writes recycle bit-line charge. The sixteen columns form four groups of four, and each group has one write bus and three tank rails, T1, T2 and T3, near VDD/4, VDD/2 and 3VDD/4, each held by a 1 pF cap_mim_m3_1 capacitor. A bit line that must go low steps down through T3, T2 and T1 before the pull-down takes it to ground, and steps back up through the same rails before the precharge restores VDD. The supply gives only the last quarter of each swing. With RCY_EN low the controller never enables a step, and the same netlist is the full-swing baseline.

```
 CLK EN ──► tayro_ctrl: clock gate, START ──► tayro_timing ── 25 taps ─────► tayro_ctrl: enable flops
 RST_N WE RCY_EN A[3:0] D[15:0] ──► tayro_ctrl registers (sky130_fd_sc_hd, VDDC)

 tayro_ctrl ── PRE_N WM S1 S2 S3 WD ──► tayro_drivers (VDDB) ──┐
            ── WL_EN WL_READ SE AQ ───► tayro_drivers (VDD) ───┼──► tayro_row_decoder ── WL[15:0]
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

Every input is sampled at CLK's rising edge and must be held until CLK falls, as in every bench. An input that changes shortly after the rising edge is taken into the access that this edge starts.

## Results

All figures come from schematic simulation (ngspice, the kit's models, estimated wire loads). The controller's kit cells, and the benches' input buffers and Q loads, simulate from the kit's layouts of those cells, extracted with their junctions and layout capacitance; each Q carries an inv_1 and 20 fF. No block of the project's own is drawn yet, and the model is not built. Every row judged in CI comes from one `.ci/run` of commit f294fb4 on a clean clone on this machine (8 cores, SIGNOFF OPEN, exit 0); the start-up rows come from `signoff sim` runs of the startup bench outside CI (doc/design.rst, Start-up of the tanks). Every bench but the standby bench starts with uic from its `.ic` lines (doc/design.rst, Simulation settings). The column and read benches run on the critical slice, whose shared lines lay -9 to +48 ps from the whole macro's at tt, ss and ff after the first access, and up to 287 ps late in the first access after the uic start, when they were compared on the design of commit 739d3d9 with the kit cells' schematic netlists (doc/design.rst, Composition).

| Row | Limit | Result (schematic, kit cells extracted) | Run |
|---|---|---|---|
| function_typical | 0 bit errors at tt | 0 (met) | macro bench, tt, CI |
| function | 0 bit errors at every corner | 0 at tt, ss, ff, sf and fs (met) | macro bench, CI |
| function_1v5 (stretch) | 0 bit errors | 0 at -40 and 85 C (met, gates nothing) | column bench, tt, 1.5 V, CI |
| energy_ratio | at most 45% | 103.1% (recycling 3086 fJ, baseline 2993 fJ a word write), attempt 2 of 3 (missed); its best figure, 102.1%, came from the CI run of commit 739d3d9 with the kit cells' schematic netlists | fair energy bench, tt, CI |
| energy_ratio_stretch | at most 35% | 103.1% (missed, gates nothing) | fair energy bench, tt, CI |
| energy_tank_drift | at most 1% | 0.259% (met) | fair energy bench, tt, CI |
| access_time | at most 8 ns, each Q loaded by an inv_1 and 20 fF | 6.86 ns worst (ss, -40 C); tt 4.10 and 3.96 ns, ss 6.86 and 6.19, ff 2.84 and 2.90, sf 6.34 and 5.08, fs 5.15 and 4.93 ns at -40 and 85 C (met at all ten points) | read bench on the slice, CI |
| standby | at most 3 uA | 0.103 uA (met); 0.939 uA with the clock running and EN low | standby bench, ff, CI |
| standby_tank_current | at most 0.1 nA | 0.061 nA, the largest of any tank (met) | standby bench, ff, CI |
| power | at most 100 uW | 199.2 uW (missed), per block below | probed power bench, tt, CI |
| column_mismatch | 0 bit errors in 100 samples at ss, -40 and 85 C | 0 in all 200 (met) | column bench, ss, CI |
| bl_diff_cold, bl_diff_hot | mean at least 60 mV | 1035.3 mV (sigma 136.8) at -40 C, 558.8 mV (sigma 59.0) at 85 C (met) | column bench, ss, CI |
| bl_diff_margin_mv (goal) | mean minus 4 sigma at least 60 mV | 322.7 mV, at 85 C (met) | column bench, ss, CI |
| column_bl_diff_each_sample | at least 60 mV in every sample at ss, -40 and 85 C | least 424.5 mV, at 85 C (met) | column bench, ss, CI |
| tank_startup | at most 5% of VDD, model | not built yet (pending) | |
| startup_tank_error (benches/long.toml) | at most 5% of VDD, transistors | 6.28% at tt, 9.66% at ss, 5.33% at ff, 4.67% at sf, 10.19% at fs (missed but at sf), T2 the farthest rail at every corner | startup bench, every corner, outside CI, commit f294fb4 |
| model_agreement, ctrl_bench, ctrl_route, ctrl setup and hold | | not built yet (pending) | |
| ctrl_reset | 0 unknown outputs | 0 (met) | Icarus reset test, CI |
| start state and sequence rows | 0 cells off a rail, 0 sequence errors | 0 in every run of every bench (met) | every bench, CI |
| order rows (macro_order and the others) | 0 order errors, each device judged from its threshold | 0 in every run (met); smallest switch hand-over 96.4 ps (macro, ff) and 219.3 ps (column, ss, the least of 200 samples); smallest gap between the precharge and T3 or SE 44.8 ps (macro, ff) and 71.7 ps (column, ss, -40 C) | every bench, CI |
| wd_after_word_line | at least 0 | 80.1 ps at tt, 176.6 at ss, 34.8 at ff, 168.9 at sf, 83.6 at fs (met) | macro bench, CI |
| wd_gate_after_word_line | at least 0 | 246.0 ps at tt, 428.1 at ss, 157.9 at ff, 371.9 at sf, 282.6 at fs (met) | macro bench, CI |
| s1_after_word_line | at least 0 | 417.1 ps at tt, 822.9 at ss, 263.1 at ff, 562.0 at sf, 562.5 at fs (met) | macro bench, CI |
| s1_gate_after_word_line | at least 0 | 503.8 ps at tt, 976.8 at ss, 319.5 at ff, 663.2 at sf, 688.8 at fs (met) | macro bench, CI |
| bus_open_word_line | at most 0.2 V | 0.091 V at tt, 0.068 at ss, 0.114 at ff, 0.079 at sf, 0.073 at fs (met) | macro bench, CI |
| column_wd_gate_after_word_line, column_s1_gate_after_word_line | at least 0 in every sample | pull-down gate at least 323.9 ps at -40 C and 306.9 ps at 85 C (mean 449.0 and 403.6 ps, sigma 50.1 and 40.0 ps), T1 at least 887.4 and 747.4 ps (met) | column bench, ss, CI |
| column_bus_open_word_line | at most 0.2 V in every sample | at most 0.072 V at -40 C and 0.079 V at 85 C (met) | column bench, ss, CI |
| function_1v5_macro (benches/long.toml, stretch) | 0 bit errors, whole macro | not recorded for this design: the last record, 0 at -40 and 85 C, came from the .ci/run of commit b711116, with the kit cells' schematic netlists | macro bench, tt, 1.5 V, outside CI |
| column_write_ff, column_write_fs | 0 bit errors under mismatch | 0 in 20 samples at ff, 1.98 V, 85 C and in 20 at fs, 1.62 V, -40 C, with 0 order errors; pull-down gate after the word line at least 147.6 ps at ff (mean 172.9, sigma 16.5 ps) and 244.6 ps at fs (mean 301.5, sigma 39.5 ps), smallest switch hand-over 76.8 ps at ff and 236.5 ps at fs (met) | column bench, `signoff sim` of benches/long.toml at ff and fs as `make column` runs it, commit f294fb4, outside CI |

The margins judged at the devices take the pull-down as letting go of the bus when its gate falls below 0.83 V, the highest level at which it still conducts (its threshold at fs, -40 C, with 50 mV across it, plus 4 sigma), and T1 as starting the up-step from its threshold above the grounded bus; the line figures beside them are taken at half the supply.

Write energy per word by part at tt (fair energy bench, the CI run of commit f294fb4):

| Part | Baseline | Recycling |
|---|---|---|
| L: bit lines and buses (VDDBL) | 1794 fJ | 858 fJ |
| P: PRE_N line (VDDBP) | 204 fJ | 207 fJ |
| W: mux selects, WM and WD lines (VDDBW) | 995 fJ | 1012 fJ |
| R: step switches and lines (VDDBR) | 0 fJ | 1008 fJ |

Both windows of the energy bench write the same eight words from the same array, so they flip the same 70 cells. Recycling saves 0.94 pJ of bit-line charge, and the step switches, their local drivers and the step lines cost 1.01 pJ, so the recycling write draws 103.1% of the baseline (3086 against 2993 fJ). The CI run of commit 739d3d9, with the kit cells' schematic netlists and the S3 down-step without its reset buffer, gave 102.1% with a tank drift of 0.083% over the measured window, against 0.259% now; which of the two changes moved the ratio was not run apart. The bench starts its tanks at the tt rails of the start-up runs of commit 739d3d9's design, and the present design settles T2 50 mV below that level (startup bench at tt). The floor of the architecture (54% at 16 rows even with ideal steps and free switches, because P and W are shared by both modes) is in `doc/design.rst`. The open rows and their reasons are listed in `signoff/pending`.

Power by block at tt (probed power bench, the CI run of commit f294fb4), in fJ an access and uW over alternating writes and reads at 50 MHz:

| Block | Write | Read | Power |
|---|---|---|---|
| timing chain | 912 fJ | 913 fJ | 45.6 uW |
| precharge (VDDBL) | 821 fJ | 822 fJ | 41.1 uW |
| decoder and word-line drivers | 365 fJ | 351 fJ | 17.9 uW |
| cells and sense amplifiers (VDD) | 113 fJ | 543 fJ | 16.4 uW |
| recyclers' step drivers and switches (VDDBR) | 608 fJ | 0 fJ | 15.2 uW |
| muxes, pull-down drivers and clamp wells (VDDBW) | 534 fJ | 0 fJ | 13.4 uW |
| PRE_N driver | 206 fJ | 205 fJ | 10.3 uW |
| S1, S2 and S3 line drivers | 407 fJ | 0 fJ | 10.2 uW |
| SE driver | 0 fJ | 406 fJ | 10.2 uW |
| WM driver | 360 fJ | 0 fJ | 9.0 uW |
| WL_EN driver | 106 fJ | 113 fJ | 5.5 uW |
| WD driver | 114 fJ | 0 fJ | 2.9 uW |
| AQ0 to AQ3 drivers | 39 fJ | 33 fJ | 1.8 uW |
| controller (VDDC, outside the row) | | | 173.5 uW |

A read's cells and sense amplifiers include the Q pins: on average four of the sixteen Q rise in a random read, and with 20 fF on each they draw about 0.26 pJ (estimated from the load, not probed apart). The controller's figure comes from its kit cells' extracted views, whose junctions and layout capacitance the kit's schematic netlists leave out. The probes add up to the VDD and VDDB totals within 0.5%, which measure.py checks in every run.

## Run time

The `.ci/run` of commit f294fb4 on a clean clone took 78 minutes (4676 s) on this machine (8 cores) and 540 core-minutes of user and system time, with signoff running seven simulations at once; nothing else ran on the machine. Bench run times in it, and in the runs outside CI (one ngspice thread a run; a whole-macro run holds about 2.9 GiB and a slice run about 1.4 GiB):

| Bench | Circuit | Simulated | Wall time a run | Core-minutes | Minutes set |
|---|---|---|---|---|---|
| macro | whole macro | 96.75 cycles | 55.7 to 59.6 min | 286 (5 runs) | 120 |
| energy | whole macro | 32.75 cycles | 23.4 min | 23 | 40 |
| power | whole macro (probed) | 36.75 cycles | 25.2 min | 25 | 45 |
| standby | whole macro | 9 cycles, mostly idle, operating-point start | 9.2 min | 9 | 40 |
| read | slice | 5.5 cycles | 1.6 to 2.3 min | 19 (10 runs) | 15 |
| column | slice | 4.05 cycles | 0.6 to 1.3 min, median 0.87 | 176 (202 runs) | 10 |
| startup (outside CI) | slice | 128.75 cycles | 40 to 45 min with five at once | 212 (5 runs) | 120 |

The five whole-macro runs of the macro bench start together with the power and energy runs and end about 58 minutes later; the standby and read runs, then the column's 202 runs, take the cores as the shorter whole-macro runs end. Against the `.ci/run` of commit 739d3d9 (72 minutes, 497 core-minutes), the kit cells' extracted views and the Q loads' 20 fF made the macro bench's runs 11% longer and the energy and power runs about 30% longer, and the standby bench, which starts from an operating point, took 9.2 minutes against 4.0; a column run took about as long as before (median 0.87 against 0.91 minutes). A whole-macro run spends its time in the 50 ps steps of every cycle, so a run's time follows its devices and its simulated time (doc/design.rst, Simulation settings): 3,824 transistors in the macro's core and 1,782 in the slice, of which the controller (1,058 and 728) and the chain (272) switch in every cycle. The model bench and the drawn group are still to come and will add to this time. On a machine of 2 cores this CI would take at least 4.5 hours.

## Building and testing

`make` builds everything from source: the controller's kit-cell netlists (Yosys, then `scripts/ctrl_netlist.py`, once whole and once for the critical slice), the generated netlists and the bench stimulus. `make demo` runs a short bench on the whole macro at tt in about 3 minutes: a recycling write and a baseline write, each read back, printing the words written and read and the energy that VDDB gives each write. `make test` runs the pytest tests, the controller's Icarus testbench on the RTL and on the synthesised netlist, and then `signoff run` whole on each configuration in `signoff/`.

Outside CI, `make startup` runs the startup bench at every corner, `make macro-1v5` the macro bench at tt, 1.5 V, -40 and 85 C, `make crossings` the column and read benches at the six crossings of the corners (`benches/crossings.toml`), `make column` the column bench under mismatch at ff, 1.98 V, 85 C and fs, 1.62 V, -40 C (20 samples each; its ss samples run in CI), `make margins` the margins bench at every corner, `make r5` the on-resistance sweep of the mux and T2 gates at ss, 1.62 V, -40 C, and `make energy-sweep` the energy sweep of one group at tt.

The project needs `signoff`, the sign-off command installed on this machine, beside ngspice, Yosys and Icarus Verilog. Its last line is the verdict, and only SIGNOFF PASS is signed off. Items not met yet are listed with their reasons in `signoff/pending`, which CI prints.

The design notes are in `doc/design.rst`, the review findings in `doc/design_review.rst` and the failures met on the way in `doc/failures.rst`.
