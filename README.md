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

All figures come from schematic simulation (ngspice, the kit's models, estimated wire loads). Nothing is drawn or extracted yet, and the model is not built. The rows of the macro, energy, read, standby and power benches come from one `.ci/run` of commit f2be8b2 on a clean clone on this machine (8 cores, SIGNOFF OPEN, exit 0). Later commits change only this README and the text of `signoff/pending`. The column and start-up figures come from `make column` and `make startup` runs of this design outside CI, and the crossings from `make crossings` (doc/design.rst), also outside CI.

| Row | Limit | Result | Run |
|---|---|---|---|
| function_typical | 0 bit errors at tt | 0 (met) | macro bench, tt |
| function | 0 bit errors at every corner | 0 at tt, ss, ff, sf and fs (met) | macro bench |
| function_1v5 (stretch) | 0 bit errors | 0 at -40 and 85 C | macro bench, tt, 1.5 V |
| energy_ratio | at most 45% | 103.2% (recycling 3015 fJ, baseline 2921 fJ a word write), attempt 2 of 3; attempt 2's sizes give 100.8% on the same bench | fair energy bench, tt |
| energy_tank_drift | at most 1% | 0.112% (met) | fair energy bench, tt |
| access_time | at most 8 ns | 5.78 ns worst (ss, -40 C); tt 3.52 and 3.37 ns, ss 5.78 and 5.20, ff 2.48 and 2.48, sf 5.40 and 4.27, fs 4.42 and 4.20 ns at -40 and 85 C (met at all ten points) | read bench on the slice |
| standby | at most 3 uA | 0.152 uA (met); 0.570 uA with the clock running and EN low | standby bench, ff |
| standby_tank_current | at most 0.1 nA | 0.0025 nA, the largest of any tank (met) | standby bench, ff |
| power | at most 100 uW | 202.9 uW, per block below | probed power bench, tt |
| column_mismatch | 0 bit errors in 100 samples at ss, -40 and 85 C | 0 in all 200 (met outside CI) | column bench, ss, `make column`, this design |
| bl_diff_cold, bl_diff_hot | mean at least 60 mV | 1342.6 mV (sigma 87.4) at -40 C, 717.9 mV (sigma 73.7) at 85 C (met outside CI) | column bench, ss, `make column`, this design |
| bl_diff_margin_mv (goal) | mean minus 4 sigma at least 60 mV | 422.9 mV (met outside CI) | column bench, ss, `make column`, this design |
| tank_startup | at most 5% of VDD | 3.91% at tt, 7.63% at ss, 7.40% at ff, 2.82% at sf, 8.27% at fs (missed at three corners) | startup bench, `make startup`, this design (outside CI) |
| start state and sequence | 0 cells off a rail, 0 sequence errors | 0 in every run of every bench (met) | every bench |
| order rows (macro_order and the others) | 0 order errors | 0 in every run in CI (met); column_order 0 in all 200 samples, smallest switch hand-over 85.9 ps at -40 C and 52.9 ps at 85 C (met outside CI) | every bench |
| wd_after_word_line | at least 0 | 66.3 ps at tt, 140.6 at ss, 19.9 at ff, 153.9 at sf, 64.9 at fs (met) | macro bench |
| s1_after_word_line | at least 0 | 305.8 ps at tt, 548.6 at ss, 173.2 at ff, 410.3 at sf, 402.3 at fs (met) | macro bench |
| bus_open_word_line | at most 0.2 V | 0.091 V at tt, 0.068 at ss, 0.114 at ff, 0.080 at sf, 0.072 at fs (met); under mismatch at ss at most 0.078 V at -40 C and 0.079 V at 85 C | macro bench; column bench, `make column`, this design |
| ctrl_reset | 0 unknown outputs | 0 (met) | Icarus reset test |
| column_write_ff, column_write_fs | 0 bit errors under mismatch | 0 in 20 samples at ff, 85 C and in 20 at fs, -40 C, with no order error (met); also 0 in 21 samples at ff, -40 C | column bench, this design (outside CI) |

The column, read and start-up benches run on the critical slice: the far group with the decoder, timing chain, line drivers and a controller netlist that keeps the far group's data registers only, and merged stand-ins for the nearer groups on every shared line and word line (doc/design.rst, Composition). Its edges lie within 41 ps of the whole macro's at tt, and its clock to Q is 20 ps slower.

Write energy per word by part at tt (fair energy bench, this design):

| Part | Baseline | Recycling |
|---|---|---|
| L: bit lines and buses (VDDBL) | 1717 fJ | 800 fJ |
| P: PRE_N line (VDDBP) | 207 fJ | 206 fJ |
| W: mux selects, WM and WD lines (VDDBW) | 997 fJ | 1000 fJ |
| R: step switches and lines (VDDBR) | 0 fJ | 1008 fJ |

Both windows of the energy bench write the same eight words from the same array, so they flip the same 70 cells. Recycling saves 0.92 pJ of bit-line charge, and the step switches, their local drivers and the step lines cost 1.01 pJ, so the recycling write draws 103.2% of the baseline. Attempt 2's sizes give 100.8% on this bench (L 876, P 207, W 994 and R 856 fJ against L 1713, P 207 and W 990 fJ). The wider T1 and T3 switches that mend the start-up of the tanks save 76 fJ of L and cost 152 fJ of R. The floor of the architecture (54% at 16 rows even with ideal steps and free switches, because P and W are shared by both modes) is in `doc/design.rst`. The open rows and their reasons are listed in `signoff/pending`.

Power by block at tt (probed power bench, the CI run), in fJ an access and uW over alternating writes and reads at 50 MHz:

| Block | Write | Read | Power |
|---|---|---|---|
| timing chain | 1098 fJ | 1092 fJ | 54.8 uW |
| precharge (VDDBL) | 763 fJ | 958 fJ | 43.0 uW |
| decoder and word-line drivers | 364 fJ | 350 fJ | 17.9 uW |
| recyclers' step drivers and switches (VDDBR) | 596 fJ | 1 fJ | 14.9 uW |
| muxes, pull-down drivers and clamp wells (VDDBW) | 524 fJ | 3 fJ | 13.2 uW |
| PRE_N driver | 205 fJ | 207 fJ | 10.3 uW |
| cells and sense amplifiers (VDD) | 113 fJ | 299 fJ | 10.3 uW |
| SE driver | 0 fJ | 402 fJ | 10.1 uW |
| S1, S2 and S3 line drivers | 407 fJ | 0 fJ | 10.2 uW |
| WM driver | 360 fJ | 0 fJ | 9.0 uW |
| WL_EN driver | 92 fJ | 91 fJ | 4.6 uW |
| WD driver | 115 fJ | 0 fJ | 2.9 uW |
| AQ0 to AQ3 drivers | 41 fJ | 35 fJ | 1.9 uW |
| controller (VDDC, outside the row) | | | 94.1 uW |

The probes add up to the VDD and VDDB totals within 0.5%, which measure.py checks in every run.

## Run time

The `.ci/run` of commit f2be8b2, without the column and start-up benches, took 84 minutes on this machine (8 cores) and 469 core-minutes of user time. The table below comes from the earlier whole run of commit cbb7b57 with the column bench in it.

Bench run times in that run, the startup bench's in `make startup` and the demo's in one `make demo` (one ngspice thread a run, seven runs at once; a whole-macro run holds about 2.9 GiB and a slice run about 1.4 GiB):

| Bench | Circuit | Simulated | Wall time a run | Core-minutes | Minutes set |
|---|---|---|---|---|---|
| macro | whole macro | 97 cycles | 48.0 to 53.8 min | 361 (7 runs) | 120 |
| energy | whole macro | 33 cycles | 18.7 min | 19 | 40 |
| power | whole macro | 37 cycles | 19.8 min | 20 | 45 |
| standby | whole macro | 35 cycles, mostly idle, device bypass off | 10.6 min | 11 | 40 |
| read | slice | 5.75 cycles | 1.3 to 2.0 min | 15 (10 runs) | 15 |
| column (outside CI since) | slice | 3.6 cycles | 0.9 to 2.5 min, median 1.2 | 251 (200 runs) | 10 |
| startup (outside CI) | slice | 128 cycles | 27.2 to 30.9 min, five at once | 142 (5 runs) | 100 |
| demo (outside CI) | whole macro | 4 cycles | 4.2 min | | 20 |

The whole run with the column bench took 112 minutes (6722 s) and 675 core-minutes: the seven whole-macro runs of the macro bench start together and take about 52 minutes, and signoff starts the power run after every column sample and read, so it ends the run. Without the column bench, CI runs about 424 core-minutes. A whole-macro run spends about 3.5 minutes setting up the kit's models for every device and about 30 s a cycle after that, and a slice run about 20 s and 13 to 18 s. The targets of this work (the macro bench at most 25 minutes at ss, a column sample at most 30 s, the startup bench at most 20 minutes a corner, CI at most 60 minutes and about 220 core-minutes for a 2-core machine) are not met, because every run carries the controller (1,044 transistors, 714 on the slice) and the 40-tap chain (328), which switch in every cycle.

## Building and testing

`make` builds everything from source: the controller's kit-cell netlists (Yosys, then `scripts/ctrl_netlist.py`, once whole and once for the critical slice), the generated netlists and the bench stimulus. `make demo` runs a short bench on the whole macro at tt in about 4 minutes: a recycling write and a baseline write, each read back, printing the words written and read and the energy that VDDB gives each write. `make test` runs the pytest tests, the controller's Icarus testbench on the RTL and on the synthesised netlist, and then `signoff run` whole on each configuration in `signoff/`.

Outside CI, `make startup` runs the startup bench at every corner, `make crossings` the column and read benches at the six crossings of the corners (`benches/crossings.toml`), `make column` the column bench under mismatch at ff and fs, `make margins` the margins bench at every corner, `make r5` the on-resistance sweep of the mux and T2 gates at ss, 1.62 V, -40 C, and `make energy-sweep` the energy sweep of one group at tt.

The project needs `signoff`, the sign-off command installed on this machine, beside ngspice, Yosys and Icarus Verilog. Its last line is the verdict, and only SIGNOFF PASS is signed off. Items not met yet are listed with their reasons in `signoff/pending`, which CI prints.

The design notes are in `doc/design.rst`, the review findings in `doc/design_review.rst` and the failures met on the way in `doc/failures.rst`.
