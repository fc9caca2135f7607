Design review findings
======================

The plan was reviewed before design work by reviewers who worked concrete cases through it. The table keeps each finding in the project's terms, with the fix that the design carries and the run that covers it. A second review of the plan and the specification added the cases C1 and C2.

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
     - The word line opens half a slot after WD and closes a slot and a half before the up-step to T1 (WL_EN TAP19 to TAP23, WD TAP18 to TAP25, S1 from TAP26).
     - startup bench at every corner (tank_startup), a repeated word and then alternating inverse words, which runs outside CI and has not run to its end yet; the controller testbench checks that WL_EN lies inside WD
   * - R3
     - high
     - One shared pull-down sized only to settle the bus fought four flipping cells and held the bus near 0.56 V, above the write trip at fs, -40 C.
     - The pull-down (2 um) and the mux nfets (3 um) hold the bus at or below 52 mV while four cells flip at every corner, and at 42 mV at fs, -40 C, against a write trip of 0.51 V there (group slice with ideal enables).
     - macro bench prints bus_wd_max_v, the highest bus voltage during WD in any group, at every corner
   * - R4
     - high
     - Enables decoded from tap levels were cut short at ss, where the sequence outlasts the clock's high time.
     - The controller sets and resets each enable on the rising edge of a tap (toggle flip-flops whose XOR forms the enable), and the chain carries a START pulse that ends at TAP8.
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
