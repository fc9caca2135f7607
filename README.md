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

All figures come from schematic simulation (ngspice, the kit's models, estimated wire loads). Those of the CI benches come from one whole `signoff run signoff/tayro.toml` of this design on this machine, before the commit that CI ran. The column and margins figures come from `signoff sim` of benches/long.toml. Nothing is drawn or extracted yet, and the model is not built.

| Row | Limit | Result | Run |
|---|---|---|---|
| function_typical | 0 bit errors at tt | 0 (met) | macro bench, tt |
| function | 0 bit errors at every corner | 0 at tt, ss, ff, sf and fs (met) | macro bench |
| energy_ratio | at most 45% | 98.4% (recycling 2.84 pJ, baseline 2.89 pJ a word write), attempt 2 of 3 | energy bench, tt |
| energy_tank_drift | at most 1% | 0.041% (met); largest rail change 0.70 mV, stored energy change 0.022% | energy bench, tt |
| access_time | at most 8 ns | 5.73 ns worst (ss, -40 C); 3.50 ns at tt, -40 C; 2.46 ns at ff, 85 C (met at all ten points) | read bench, 5 corners at -40 and 85 C |
| standby | at most 3 uA | 0.152 uA (0.57 uA with the clock running and EN low) | standby bench, ff |
| standby_tank_current | at most 0.1 nA | 0.0025 nA (T2; T1 -0.0008 nA, T3 0.0011 nA) (met) | standby bench, ff |
| power | at most 100 uW | 196 uW (write 1.70 pJ on VDD and 2.81 pJ on VDDB, read 2.26 pJ and 1.07 pJ) | power bench, tt |
| function_1v5 (stretch) | 0 bit errors | 0 at -40 C and 85 C | macro bench, tt, 1.5 V |
| start state and sequence | 0 cells off a rail, 0 sequence errors | 0 in every run of every whole-circuit bench (met) | all CI benches |
| ctrl_reset | 0 unknown outputs | 0 (met) | Icarus reset test |
| bl_diff at SE | mean at least 60 mV | 1231 mV at -40 C and 631 mV at 85 C, mean of 2 mismatch samples, 0 errors (the 85 C run before the idle bus clamp) | column bench, ss (outside CI, 2 of the 100 samples) |
| column_write_ff, column_write_fs | 0 bit errors under mismatch | 0 in 20 samples at ff, 85 C (bl_diff mean 577 mV, sigma 73 mV) and 0 in 20 at fs, -40 C (839 mV, sigma 105 mV); also 0 in 20 at ff, -40 C and at fs, 85 C | column bench (outside CI) |
| wd_after_word_line, s1_after_word_line | at least 0 | 73 ps and 210 ps at ff, the least of the five corners | margins bench (outside CI) |

The macro bench also prints bus_wd_max_v, the highest bus level while WD and WL_EN are both high. It gives 0.80 V at ff, from the baseline writes, where WL_EN rises while the bus is still falling from VDD and the word line itself opens later. Read from the same runs' tables (0.5 ns print step), the bus is at most 35 mV 0.3 ns after WL_EN rises in a baseline write, and at most 26 mV in the recycling writes (both at ff), against a write trip of 0.54 V.

Write energy per word by part at tt (energy bench):

| Part | Baseline | Recycling |
|---|---|---|
| L: bit lines and buses (VDDBL) | 1690 fJ | 856 fJ |
| P: PRE_N line (VDDBP) | 206 fJ | 207 fJ |
| W: mux selects, WM and WD lines (VDDBW) | 994 fJ | 996 fJ |
| R: step switches and lines (VDDBR) | 0 fJ | 785 fJ |

Recycling saves 0.83 pJ of bit-line charge, and the step switches, their local drivers and the step lines cost 0.79 pJ, so the recycling write draws 98.4% of the baseline. The first cut's sizes gave 130.8% (R 1929 fJ). The sizes of this attempt came from the energy sweep (`make energy-sweep`), whose results and the floor of the architecture (54% at 16 rows even with ideal steps and free switches, because P and W are shared by both modes) are in `doc/design.rst`. The open rows and their reasons are listed in `signoff/pending`.

Bench run times in the whole run (`make test` of this design, one ngspice thread each, seven runs at once, about 2.9 GiB of memory each):

| Bench | Simulated | Wall time | Minutes set |
|---|---|---|---|
| macro | 97 cycles | 46 to 51 min a corner | 120 |
| energy | 33 cycles | 16 min at tt | 40 |
| power | 37 cycles | 18 min at tt | 45 |
| read | 5.75 cycles | 4 to 8 min a point | 20 |
| standby | 35 cycles, mostly idle, device bypass off | 11 min at ff | 40 |
| column (outside CI) | 4.75 cycles | about 2.5 min a sample | 10 |
| margins (outside CI) | 4.75 cycles | about 2 min a corner | 10 |

The whole run took 76 minutes. The seven whole-macro runs start together and take about 50 minutes, and the power run, which signoff starts after the reads, ends the run. `.ci/run` on a clean clone of this design took 75 minutes (4514 s, SIGNOFF OPEN), against 86 minutes for the previous design.

## Building and testing

`make` builds everything from source: the controller's kit-cell netlists (Yosys, then `scripts/ctrl_netlist.py`, once whole and once for the critical slice), the generated netlists and the bench stimulus. `make demo` runs a short bench on the whole macro at tt in about 4 minutes: a recycling write and a baseline write, each read back, printing the words written and read and the energy that VDDB gives each write. `make test` runs the pytest tests, the controller's Icarus testbench on the RTL and on the synthesised netlist, and then `signoff run` whole on each configuration in `signoff/`.

Outside CI, `make startup` runs the startup bench at every corner, `make crossings` the column and read benches at the six crossings of the corners (`benches/crossings.toml`), `make column` the column bench under mismatch at ff and fs, `make margins` the margins bench at every corner, `make r5` the on-resistance sweep of the mux and T2 gates at ss, 1.62 V, -40 C, and `make energy-sweep` the energy sweep of one group at tt.

The project needs `signoff`, the sign-off command installed on this machine, beside ngspice, Yosys and Icarus Verilog. Its last line is the verdict, and only SIGNOFF PASS is signed off. Items not met yet are listed with their reasons in `signoff/pending`, which CI prints.

The design notes are in `doc/design.rst`, the review findings in `doc/design_review.rst` and the failures met on the way in `doc/failures.rst`.
