# Tayro

Tayro is a 16-word by 16-bit single-port SRAM macro on SKY130 (nfet_01v8 and pfet_01v8) whose writes recycle bit-line charge. The sixteen columns form four groups of four, and each group has one write bus and three tank rails, T1, T2 and T3, near VDD/4, VDD/2 and 3VDD/4, each held by a 1 pF cap_mim_m3_1 capacitor. A bit line that must go low steps down through T3, T2 and T1 before the pull-down takes it to ground, and steps back up through the same rails before the precharge restores VDD. The supply gives only the last quarter of each swing. With RCY_EN low the controller never enables a step, and the same netlist is the full-swing baseline.

```
 CLK EN ──► tayro_ctrl: clock gate, START ──► tayro_timing ── 25 taps ─────► tayro_ctrl: enable flops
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

All figures come from schematic simulation (ngspice, the kit's models, estimated wire loads). Nothing is drawn or extracted yet, and the model is not built. Every row judged in CI comes from one `.ci/run` of commit 739d3d9 on a clean clone on this machine (8 cores, SIGNOFF OPEN, exit 0); the start-up rows come from `signoff sim` runs of the startup bench outside CI (doc/design.rst, Start-up of the tanks). Every bench but the standby bench starts with uic from its `.ic` lines (doc/design.rst, Simulation settings). The column bench runs on the critical slice, whose shared lines lie -9 to +48 ps from the whole macro's at tt, ss and ff after the first access, and up to 287 ps late in the first access after the uic start (doc/design.rst, Composition).

| Row | Limit | Result (schematic) | Run |
|---|---|---|---|
| function_typical | 0 bit errors at tt | 0 (met) | macro bench, tt, CI |
| function | 0 bit errors at every corner | 0 at tt, ss, ff, sf and fs (met) | macro bench, CI |
| function_1v5 (stretch) | 0 bit errors | 0 at -40 and 85 C (met, gates nothing) | column bench, tt, 1.5 V, CI |
| energy_ratio | at most 45% | 102.1% (recycling 3018 fJ, baseline 2954 fJ a word write), attempt 2 of 3 (missed) | fair energy bench, tt, CI |
| energy_ratio_stretch | at most 35% | 102.1% (missed, gates nothing) | fair energy bench, tt, CI |
| energy_tank_drift | at most 1% | 0.083% (met) | fair energy bench, tt, CI |
| access_time | at most 8 ns | 5.74 ns worst (ss, -40 C); tt 3.48 and 3.35 ns, ss 5.74 and 5.18, ff 2.43 and 2.45, sf 5.39 and 4.27, fs 4.36 and 4.19 ns at -40 and 85 C (met at all ten points) | read bench on the slice, CI |
| standby | at most 3 uA | 0.102 uA (met) | standby bench, ff, CI |
| standby_tank_current | at most 0.1 nA | 0.061 nA, the largest of any tank (met) | standby bench, ff, CI |
| power | at most 100 uW | 190.1 uW (missed), per block below | probed power bench, tt, CI |
| column_mismatch | 0 bit errors in 100 samples at ss, -40 and 85 C | 0 in all 200 (met) | column bench, ss, CI |
| bl_diff_cold, bl_diff_hot | mean at least 60 mV | 1315.0 mV (sigma 96.3) at -40 C, 715.3 mV (sigma 72.5) at 85 C (met) | column bench, ss, CI |
| bl_diff_margin_mv (goal) | mean minus 4 sigma at least 60 mV | 425.4 mV, at 85 C (met) | column bench, ss, CI |
| tank_startup | at most 5% of VDD, model | not built yet (pending) | |
| startup_tank_error (benches/long.toml) | at most 5% of VDD, transistors | 3.50% at tt, 7.54% at ss, 4.54% at ff, 2.60% at sf, 8.22% at fs (missed at ss and fs) | startup bench, every corner, outside CI, with the 40-tap chain |
| model_agreement, ctrl_bench, ctrl_route, ctrl setup and hold | | not built yet (pending) | |
| ctrl_reset | 0 unknown outputs | 0 (met) | Icarus reset test, CI |
| start state and sequence rows | 0 cells off a rail, 0 sequence errors | 0 in every run of every bench (met) | every bench, CI |
| order rows (macro_order and the others) | 0 order errors, each device judged from its threshold | 0 in every run (met); smallest switch hand-over 66.7 ps (macro, ff) and 58.1 ps (column, ss, 85 C, the least of 100 samples); smallest gap between the precharge and T3 or SE 30.9 ps (macro, ff) and 57.4 ps (column, ss, 85 C) | every bench, CI |
| wd_after_word_line | at least 0 | 78.9 ps at tt, 165.1 at ss, 36.6 at ff, 187.5 at sf, 62.9 at fs (met) | macro bench, CI |
| wd_gate_after_word_line | at least 0 | 244.9 ps at tt, 416.3 at ss, 159.7 at ff, 387.0 at sf, 262.5 at fs (met) | macro bench, CI |
| s1_after_word_line | at least 0 | 324.2 ps at tt, 586.1 at ss, 201.5 at ff, 468.3 at sf, 405.8 at fs (met) | macro bench, CI |
| s1_gate_after_word_line | at least 0 | 410.7 ps at tt, 743.8 at ss, 257.3 at ff, 567.5 at sf, 535.3 at fs (met) | macro bench, CI |
| bus_open_word_line | at most 0.2 V | 0.091 V at tt, 0.068 at ss, 0.115 at ff, 0.081 at sf, 0.072 at fs (met) | macro bench, CI |
| column_wd_gate_after_word_line, column_s1_gate_after_word_line | at least 0 in every sample | pull-down gate at least 342.2 ps at -40 C and 324.5 ps at 85 C (mean 447.3 and 404.8 ps, sigma 40.8 and 32.6 ps), T1 at least 679.7 and 598.6 ps (met) | column bench, ss, CI |
| column_bus_open_word_line | at most 0.2 V in every sample | at most 0.071 V at -40 C and 0.081 V at 85 C (met) | column bench, ss, CI |
| function_1v5_macro (benches/long.toml, stretch) | 0 bit errors, whole macro | not recorded for this design: `make macro-1v5` was started on commit 9c54d3d and had not finished when the session ended; the .ci/run of commit b711116 gave 0 at -40 and 85 C on the design before it | macro bench, tt, 1.5 V, outside CI |
| column_write_ff, column_write_fs | 0 bit errors under mismatch | 0 in 20 samples at ff, 1.98 V, 85 C and in 20 at fs, 1.62 V, -40 C, with 0 order errors; pull-down gate after the word line at least 151.8 ps at ff and 241.6 ps at fs (mean 288.0, sigma 24.1 ps), smallest switch hand-over 95.2 ps at fs (met) | column bench, `make column` of commit 9c54d3d, outside CI |

The margins judged at the devices take the pull-down as letting go of the bus when its gate falls below 0.83 V, the highest level at which it still conducts (its threshold at fs, -40 C, with 50 mV across it, plus 4 sigma), and T1 as starting the up-step from its threshold above the grounded bus; the line figures beside them are taken at half the supply.

Write energy per word by part at tt (fair energy bench, the CI run of commit 739d3d9):

| Part | Baseline | Recycling |
|---|---|---|
| L: bit lines and buses (VDDBL) | 1756 fJ | 798 fJ |
| P: PRE_N line (VDDBP) | 204 fJ | 205 fJ |
| W: mux selects, WM and WD lines (VDDBW) | 994 fJ | 1004 fJ |
| R: step switches and lines (VDDBR) | 0 fJ | 1010 fJ |

Both windows of the energy bench write the same eight words from the same array, so they flip the same 70 cells. Recycling saves 0.96 pJ of bit-line charge, and the step switches, their local drivers and the step lines cost 1.01 pJ, so the recycling write draws 102.1% of the baseline (3018 against 2954 fJ). The run of commit b711116 gave 103.4%: the held write precharge and the weaker idle clamp (finding R28) take less charge from the bus, and with every bus started at VDD (finding R31) the tank drift over the measured window fell from 0.40% to 0.083%. The floor of the architecture (54% at 16 rows even with ideal steps and free switches, because P and W are shared by both modes) is in `doc/design.rst`. The open rows and their reasons are listed in `signoff/pending`.

Power by block at tt (probed power bench, the CI run of commit 739d3d9), in fJ an access and uW over alternating writes and reads at 50 MHz:

| Block | Write | Read | Power |
|---|---|---|---|
| timing chain | 853 fJ | 851 fJ | 42.6 uW |
| precharge (VDDBL) | 758 fJ | 916 fJ | 41.8 uW |
| decoder and word-line drivers | 364 fJ | 346 fJ | 17.8 uW |
| recyclers' step drivers and switches (VDDBR) | 605 fJ | 0 fJ | 15.1 uW |
| muxes, pull-down drivers and clamp wells (VDDBW) | 525 fJ | 0 fJ | 13.1 uW |
| cells and sense amplifiers (VDD) | 112 fJ | 317 fJ | 10.7 uW |
| PRE_N driver | 206 fJ | 206 fJ | 10.3 uW |
| S1, S2 and S3 line drivers | 408 fJ | 0 fJ | 10.2 uW |
| SE driver | 0 fJ | 402 fJ | 10.1 uW |
| WM driver | 362 fJ | 0 fJ | 9.1 uW |
| WL_EN driver | 91 fJ | 92 fJ | 4.6 uW |
| WD driver | 114 fJ | 0 fJ | 2.9 uW |
| AQ0 to AQ3 drivers | 40 fJ | 35 fJ | 1.9 uW |
| controller (VDDC, outside the row) | | | 95.6 uW |

The chain that keeps only the controller's taps draws 12 uW less than the 40-tap chain (54.7 uW in the run of commit b711116). The probes add up to the VDD and VDDB totals within 0.5%, which measure.py checks in every run.

## Run time

The `.ci/run` of commit 739d3d9 on a clean clone took 72 (4331 s) minutes on this machine (8 cores) and 497 core-minutes of user and system time, with signoff running seven simulations at once; nothing else ran on the machine. Bench run times in it, and in the runs outside CI (one ngspice thread a run; a whole-macro run holds about 2.9 GiB and a slice run about 1.4 GiB):

| Bench | Circuit | Simulated | Wall time a run | Core-minutes | Minutes set |
|---|---|---|---|---|---|
| macro | whole macro | 96.75 cycles | 49.8 to 54.0 min | 261 (5 runs) | 120 |
| energy | whole macro | 32.75 cycles | 17.7 min | 18 | 40 |
| power | whole macro (probed) | 36.75 cycles | 19.9 min | 20 | 45 |
| standby | whole macro | 9 cycles, mostly idle, operating-point start | 4.0 min | 4 | 40 |
| read | slice | 5.5 cycles | 1.1 to 1.5 min | 12 (10 runs) | 15 |
| column | slice | 3.9 cycles | 0.8 to 1.1 min, median 0.91 | 185 (202 runs) | 10 |
| startup (outside CI) | slice | 128.75 cycles | 34 to 37 min with five at once | 177 (5 runs) | 120 |

The five whole-macro runs of the macro bench start together with the power and energy runs and end about 53 minutes later; the standby and read runs, then the column's 202 runs, take the cores as the shorter whole-macro runs end. Against the `.ci/run` of commit b711116 (87 minutes, 491 core-minutes, without the column bench), the two whole-macro runs at 1.5 V left CI (about 115 core-minutes), the column bench joined it, the standby bench runs 180 ns in place of 700 ns (4.0 against 21.9 minutes), and the chain that keeps only the controller's taps has 56 fewer transistors. A whole-macro run spends its time in the 50 ps steps of every cycle, so a run's time follows its devices and its simulated time (doc/design.rst, Simulation settings): 3,816 transistors in the macro's core and 1,774 in the slice, of which the controller (1,054 and 724) and the chain (272) switch in every cycle. The model bench and the drawn group are still to come and will add to this time. On a machine of 2 cores this CI would take about 4 hours.

## Building and testing

`make` builds everything from source: the controller's kit-cell netlists (Yosys, then `scripts/ctrl_netlist.py`, once whole and once for the critical slice), the generated netlists and the bench stimulus. `make demo` runs a short bench on the whole macro at tt in about 3 minutes: a recycling write and a baseline write, each read back, printing the words written and read and the energy that VDDB gives each write. `make test` runs the pytest tests, the controller's Icarus testbench on the RTL and on the synthesised netlist, and then `signoff run` whole on each configuration in `signoff/`.

Outside CI, `make startup` runs the startup bench at every corner, `make macro-1v5` the macro bench at tt, 1.5 V, -40 and 85 C, `make crossings` the column and read benches at the six crossings of the corners (`benches/crossings.toml`), `make column` the column bench under mismatch at ff, 1.98 V, 85 C and fs, 1.62 V, -40 C (20 samples each; its ss samples run in CI), `make margins` the margins bench at every corner, `make r5` the on-resistance sweep of the mux and T2 gates at ss, 1.62 V, -40 C, and `make energy-sweep` the energy sweep of one group at tt.

The project needs `signoff`, the sign-off command installed on this machine, beside ngspice, Yosys and Icarus Verilog. Its last line is the verdict, and only SIGNOFF PASS is signed off. Items not met yet are listed with their reasons in `signoff/pending`, which CI prints.

The design notes are in `doc/design.rst`, the review findings in `doc/design_review.rst` and the failures met on the way in `doc/failures.rst`.
