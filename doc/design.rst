Design notes
============

These notes cover the first cut of every block, the places where it departs from the plan, and the figures that led to its sizes. Every figure here comes from schematic simulation in ngspice with the kit's models. No block is drawn yet, so nothing is extracted. The block figures (cell trip points and noise margins, switch settling, sense amplifier offset, tap spacing, word-line edges) come from scratch decks run on each block while it was sized, with ideal enables where the block's neighbours were not yet in place; those decks are not committed. The whole-circuit figures are those of the README, from the committed benches.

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

The macro ties all four to VDDB. ``tayro_slice`` is the critical slice of the column and start-up benches: the controller, timing chain, drivers and decoder with the far group only, and the access devices of the twelve nearer columns on every word line.

The group, macro and slice netlists are typed out by ``scripts/gen_netlists.py``, and the timing chain and row decoder by ``scripts/gen_periphery.py``. Wire loads are estimated at 0.2 fF per um: bit lines 45 um, the bus 40 um, a quarter of each 90 um word line and of each 70 um control line in every group, and 25 um of each step line.

Timing
------

The timing chain has 40 taps at half-slot spacing (h = t_u/2). Slot k of the plan runs from TAP(2k+2) to TAP(2k+4), so slot 1 starts one whole slot after START. That spare slot gives the controller's registers about 0.8 ns at tt to settle before the first tap-timed decision, which closes the race between the WE register and the first tap. Every step enable ends half a slot before the next one begins, so no two bus connections can overlap even with the skew of the enable paths.

.. list-table::
   :header-rows: 1

   * - Enable
     - Recycling write
     - Baseline write
     - Read
   * - PRE_N (high: precharge off)
     - TAP4 to TAP38
     - TAP4 to TAP38
     - TAP4 to TAP12
   * - WM
     - TAP4 to TAP40
     - TAP4 to TAP40
     - never
   * - S3
     - TAP6 to TAP9, TAP34 to TAP37
     - never
     - never
   * - S2
     - TAP10 to TAP13, TAP30 to TAP33
     - never
     - never
   * - S1
     - TAP14 to TAP17, TAP26 to TAP29
     - never
     - never
   * - WD
     - TAP18 to TAP25
     - TAP18 to TAP25
     - never
   * - WL_EN
     - TAP19 to TAP23
     - TAP19 to TAP23
     - TAP6 to TAP10
   * - SE
     - never
     - never
     - TAP10 to TAP14

The controller raises START on the gated clock's edge and lowers it on TAP8, so the chain carries a pulse of eight half slots. Each enable is the XOR of toggle flip-flops clocked by its taps, and the registered WE and RCY_EN decide whether a toggle applies. Only one input of each XOR changes at a tap, so the enables cannot glitch. The synthesised controller has 100 kit cells (50 dfrtp_1) and 1,879 transistors.

The chain's pfets set its delay, which makes it 1.74 times slower at ss than at tt rather than the plan's 1.9. The tap spacing is 0.20 ns at tt, 0.35 ns at ss and 0.13 ns at ff. A write word line at ff is open for about 0.55 ns, and the cell writes there only while the slot is at least 0.27 ns.

Column and cell
---------------

The bit cell uses long channels: access 0.42/1.6 um, pull-down 0.42/1.0 um and pull-up 0.42/2.0 um. The cell ratio is 1.6 and the pull-up ratio 0.8. Its leakage at ff, 1.98 V, 85 C is about 18 pA. The access length is the longest that still writes at ff, and it sets a read swing of about 430 mV at tt, above the plan's 300 mV read budget.

.. list-table::
   :header-rows: 1

   * - Cell check (one cell, DC)
     - Result
   * - Write trip, fs, -40 C
     - 0.51 V
   * - Write trip, tt / ff, 85 C
     - 0.65 V / 0.76 V
   * - Read static noise margin, sf, 1.62 V, 85 C
     - 233 mV
   * - Hold static noise margin, sf, 85 C
     - 541 mV

The sense amplifier's input pass gates are two pfets in series, one gated by SE and one by WM, so the latch is isolated during every write without a separate enable. The latch devices are 1/0.5 um (nfet) and 0.84/0.5 um (pfet) for an offset sigma of about 15 to 20 mV at ss, -40 C, estimated from 60 mismatch instances at each of four input levels. The output is a NAND set-reset latch that holds Q until the next read.

The precharge is one minimum pfet on each bit line. It restores a baseline bit line and the bus to within 10 mV of VDD in 2.6 ns at ss, -40 C.

Recycler and R5
---------------

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Reason
   * - T1 switch, nfet
     - 2/0.15
     - settles the bus within 2% of a step at tt
   * - T2 gate
     - nfet 14/0.15, pfet 6/0.15
     - 12% short of a step at tt; wider costs more in R than it settles
   * - T3 switch, pfet
     - 6/0.15
     - settles within 6% at tt
   * - pull-down, nfet
     - 2/0.15
     - bus at most 52 mV while four cells flip (42 mV at fs, -40 C)
   * - mux pass gates
     - nfet 3/0.15, pfet 1.5/0.15
     - the nfet carries the lower steps and the pull-down

The R5 bench (``make r5``) sweeps a mux gate in series with the T2 gate at ss, 1.62 V, -40 C. With the sizes above it prints a largest series resistance of 710 kOhm at 0.915 V, against 82 kOhm at 0.82 V. Both devices of the T2 gate are nearly off from about 0.85 to 1.1 V there, and widening the T2 nfet to 28 um or the mux nfet to 7 um did not move the level at which the bus stops (about 1.09 V with T2 at 0.84 V). The plan's remedy does not close the dead band in the kit's models, so the T2 gate keeps the widths that settle it at tt, and the start-up row at the cold corners carries the cost.

Simulation settings
-------------------

The whole-circuit benches run with KLU, device bypass and trtol=2, with a print step of 0.5 ns. With ngspice's default step control and a 0.5 ns maximum step, the tap edges that clock the controller were stepped over and a toggle flip-flop clocked twice, which turned WM upside down for the rest of the run. trtol=2 gave the same tap times as trtol=1 within 0.1 ns, in about two thirds of the time.
