Design failures
===============

Each failure met while the first cut was built, with its cause and the fix. All were found in schematic simulation at the corner named.

Bit cell
--------

Write of 0 failed at tt with access 0.42/3.3 um
   The long gates put about 20 fF on each storage node and the access device was too weak to pull it past the trip point. All three cell devices were shortened.

Write of 0 failed at ff, 1.98 V, 85 C with access 0.42/2.0 and 0.42/1.8 um
   At ff the write word line is open only about 0.55 ns. An access device of 0.42/1.6 um writes there down to a slot of 0.27 ns, at the cost of about 430 mV of read swing at tt.

Idle leakage at ff, 85 C
   The sense amplifier's Q pfet (1.26/0.15 um) leaked about 30 nA, and the minimum-length logic pfets of the mux and the recycler's drivers leaked too. Those pfets were lengthened to 0.25 um, which brings one group to about 13 nA.

Recycler
--------

S2 down-step short at tt
   With a 7 um T2 nfet and a 2 um pfet, the bus stopped about 25% of a step short of T2 in a 0.6 ns step. A 14 um nfet with a 6 um pfet brings it to 12%. A 20 um nfet gives 9.8% but adds about 190 fJ to part R, so it was not taken.

Mid-rail dead band at ss, 1.62 V, -40 C (open)
   Both the nfet and the pfet of the T2 gate, with body effect, are nearly off from about 0.85 to 1.1 V, and the bus stops near 1.09 V while T2 sits at 0.84 V. Widening the T2 nfet to 28 um or the mux nfet to 7 um did not move this level, so the plan's remedy (a wide nfet's lower threshold) does not close the band in the kit's models. The start-up row at ss and fs shows what it costs.

Timing chain
------------

Chain leakage at ff, 85 C
   The first chain used minimum-length pfets and leaked 295 nA with START low. Switching and tap pfets of 0.25 um length bring it to 4 nA.

START pulse drifting along the chain
   With both devices of each inverter slowed, the tap load on one inverter of a stage made the pulse grow or shrink by 30 to 40 ps a stage. Only the pfets now set the delay, with the loaded side widened to match, and the pulse keeps its width to TAP40 (1.81 ns in, 1.89 ns out at tt).

Weak tracking at ss
   The first chain was only 1.59 times slower at ss, because long-channel nfets speed up at -40 C. Pfet-limited stages raise this to 1.74 times.

Row decoder and drivers
-----------------------

Word line rise too slow
   With a 4 um driver pfet the word line rose in 191 ps into 32 access gates and 18 fF. A 6 um pfet gives 131 ps.

Driver edges too slow
   The 0.18 um pfets chosen for leakage are weaker, and the first sizes gave 160 ps edges. The pfets were widened by about 1.7 times.

Benches
-------

Cells started metastable
   A symmetric cell's operating point is its metastable one, and the first whole-macro run started every cell at 0.66 V. Every bench now starts each cell in a stable state with .nodeset, from a fixed-seed power-up pattern.

Whole-macro runs too slow
   With ngspice's default sparse solver and a 20 ps print step, the read bench (115 ns) took 17.5 minutes. KLU, device bypass and a 0.5 ns print step brought it to about 100 s.

Baseline write energy six times too high
   The first energy run gave 9.5 pJ of bit-line charge per baseline write. WM had turned on again 2.5 ns after the write, with the precharge on, and stayed inverted for the rest of the run. With the 0.5 ns step and ngspice's default truncation-error tolerance, the simulator stepped across the falling edge of TAP40 in one 0.37 ns step and the toggle flip-flop clocked by it changed state. trtol=2 resolves the edges (tap times within 0.1 ns of trtol=1), and the toggle no longer fires.

Whole macro
-----------

No read at ff (open)
   At ff, 1.98 V, 85 C every read of the macro bench returns 0 and Q never leaves 0, so the macro bench counts 272 bit errors and the read bench gives no clock-to-Q figure at ff, 85 C. The same benches read correctly at tt, ss, fs and sf, and the read bench reads at ff, -40 C (2.66 ns). The cause is not found yet. The suspects are the sense-enable pulse and the output latch at the fast corner, where the half slot is 0.13 ns.

Recycling write costs more than the baseline (open)
   The energy bench at tt gives 3.83 pJ a recycling word write against 2.97 pJ for the baseline (129%). Recycling saves 1.03 pJ of bit-line charge, but the step switches, their local drivers and the step lines draw 1.93 pJ from VDDBR. The switches were sized to settle 92 fF in a 0.6 ns step, which needs tens of femtofarads of gate per group, switched twice per write. The plan's levers (longer steps where ss allows, switches sized from the device, stepping the periphery's own lines) are not yet tried.

Tanks lend charge in the energy window (open)
   Started at exactly k VDD/4, the tanks' net charge changes by 1.64% of the baseline energy over the eight measured writes, against the 1% that the energy_tank_drift row allows. The energy bench must start from the tanks' settled levels, which the start-up bench has not yet given.

Power above the row (open)
   Alternating writes and reads at 50 MHz draw 230 uW at tt (power bench, after two warm-up pairs). The timing chain alone draws about 0.9 pJ an access, the read swing is about 430 mV, and the recycling write costs more than planned.
