Design review
=============

The plan was reviewed before any circuit was designed, by reading the specification, the plan and the locked rows and working concrete cases through them. A second reading of the plan added cases S1 and S2. The table keeps each finding with its failing case, its severity, the fix taken into the design, and the bench or run that covers it. A test named as pending stands in ``signoff/pending`` until it is built.

Figures below are from the schematic (transistors in ngspice, no layout). Each names the bench and corner that printed it. The ``reg``, ``drv``, ``cal``, ``lane`` and ``retimer`` figures are from the CI sign-off run of commit 69ecfa1; the others are from the block benches run at each corner with ``signoff sim`` while designing.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The StrongARM input pair alone has about 21 mV sigma of offset, so the straight and swapped halves of a chopped leg search differ by far more than the 8-code check, and most mismatch seeds would end in a failed calibration.
     - blocker
     - The comparator carries a 7-bit offset trim (about 2 mV a step), set with both inputs on one divider tap before the leg searches. Chopping then removes the residual, and the 8-code check is a fault check.
     - ``comparator`` bench, offset and trim step at tt, ss and ff: offset at code 64 of -1.50, -1.53 and -2.28 mV and a step of 1.71, 1.78 and 1.75 mV a code at tt, ss and ff, with the range reaching +99 and -137 mV at tt. The 20-seed offset run and the logic cases at +65, -65 and +200 mV are pending (mismatch bench, logic).
   * - R2
     - An open vref floats at a gate, VDRV follows it, and a one-sided ready check passes, so calibration can end without a flag. A vref held at vdd passes too.
     - blocker
     - A 1 Mohm pull-down holds an open vref at 0 V. The ready check is a window (above vdd/2, below 7·vdd/8), taken after the offset trim and a settling wait, each step with its own time-out.
     - ``regulator`` bench: VDRV with vref open is 35, 79 and 35 mV at tt, ss and ff, and 696, 661 and 732 mV with vref at vdd, so both fall outside the window. The logic cases are pending (logic).
   * - R3
     - A leg balanced over rcal alone carries VDRV/2, twice its driver operating point, and the pull-down error stacks to 6 ohm against ±5.
     - major
     - The chain is leg, 50 ohm, tap, 50 ohm, reference leg, with the tap compared to VDRV/2, so it balances at leg equal to reference with VDRV/4 across the leg, at any resistor corner. The replica is 24 instanced slices of each leg type.
     - ``cal`` bench (the joined chain in transistors): legs at the codes found are 49.85 and 49.76 ohm at tt and 49.52 and 49.21 ohm at ff. At ss the search stops on the 8-code rule (pending, with its own note). The drv bench reads every leg at its operating point.
   * - R4
     - On a repeated bit at full de-emphasis VDRV supplies about 4.1 mA against 2.25 mA on a transition, and the replica adds 4.4 mA, so a pass device sized for 2.3 mA drops out.
     - major
     - The driver is idle during calibration, and the pass device is sized for 6.6 mA (dummy load and replica together) with 0.23 V across it at ss. The VDRV decoupling is 200 pF.
     - ``regulator`` bench: VDRV moves 2.4, 3.7 and 2.1 mV for a 2.25 to 4.1 mA step at tt, ss and ff. ``reg`` bench with the real driver at k=14: with every wire load doubled, 3.95 mA on repeated bits and 1.62 mV of ripple under PRBS7 at tt, 4.02 mA and 1.46 mV at ff; ss is pending behind the trim search.
   * - R5
     - At idle entry about 3 mA of load vanishes and a PMOS pass device can't sink it, so VDRV overshoots and the first bits after idle exit launch with excess swing.
     - major
     - A dummy load (175 ohm and a switch) draws about the driver's mean current while idle, and a 0.1 mA bleed keeps the loop in regulation at any load.
     - ``regulator`` bench: highest VDRV in a 60 ns idle 451.5, 447.9 and 457.4 mV at tt, ss and ff; VDRV never leaves the 2% band at idle exit. ``reg`` bench: VDRV stays within 1.27 mV (tt) and 0.80 mV (ff) of its final value after idle exit with every wire load doubled, so the settling time reads 0 ns at tt and ff; ss is pending.
   * - R6
     - With 330 fF a side the pad misses 8 dB of return loss at ss.
     - major
     - The pad node budget is 297 fF nominal a side. The series resistor sits between the pad and the switches, and the trim network is on the supply side of the data switch.
     - ``pad`` bench: pad and ESD 210.0, 221.2 and 198.8 fF at tt, ss and ff. ``drv`` bench return loss: 10.16 dB at tt and 10.13 dB at ff, 9.73 and 9.68 dB with every wire load doubled; ss is pending behind the trim search.
   * - R7
     - If the four retimer streams are retimed so that a post window closes on the edge that launches the next bit, that window is held only by clock-to-output.
     - major
     - One flop a stream, shared by both selects, clocked by the phase that opens the window before its main window. The ck2 data edge sits midway between two sampling phases, and the bench phases are set once at tt.
     - ``mux`` bench, streams shifted by -20, 0 and +20 ps at tt, ss and ff: no main error, post error or runt at any shift and corner. A shorter scan passed from -32 to +26 ps at ss and from -34 to +24 ps at ff.
   * - R8
     - A five-transistor error amplifier has about 30 mV sigma of offset, so at 3 sigma with vref 1% low and 55-ohm legs the swing falls below 0.35 Vppd.
     - major
     - The input pair and the mirror are each built from four instances.
     - The 20-seed regulator offset run and the mismatch bench's lowest swing are pending (mismatch bench).
   * - R9
     - A 127-bit transistor eye compared with a long-run model eye differs by 21 to 31% with an exact model, and the aggressors' delay and swing were left free.
     - major
     - The lane's model error is taken with the model run on the lane's own bits, aggressor streams and delays, by the same eye code. The aggressors run at a lane's full swing (VDRV, 45-ohm legs, no de-emphasis).
     - Pending (model). The lane's aggressors are at full swing now, at a fixed delay of half a UI.
   * - R10
     - The largest de-emphasis step, k=13 to k=14, is 0.83 dB, not 0.82.
     - minor
     - Corrected in the plan.
     - ``slice`` bench prints every step: largest 0.816, 0.818 and 0.814 dB at tt, ss and ff (k=13 to 14).
   * - S1
     - The trim codes are found on a model built from separately measured replica resistance and comparator offset. No bench joins the replica, switches, divider and comparator, so kickback on the kilohm divider or unequal switch resistance would go unseen while the leg rows pass.
     - major
     - The trim search runs on the joined chain in transistors (replica, switches, divider and StrongARM in one deck) and records the codes at which cal_out flips for both legs and both input orders. The model must take its decisions from the same deck.
     - ``cal`` bench: at tt the straight and swapped codes are 45 and 41 (pull-up) and 45 and 49 (pull-down), and the error common to both orders, kickback included, lies between -0.24 and +0.11 mV at the tap, under one code. At ss the search stops on the 8-code rule. The model's part is pending (model).
   * - S2
     - The port table says only that d changes on ck2. The retimer passes d[i] straight through from the falling ck2 edge, so a d arriving 300 ps after the rising edge, inside a 500 ps cycle, would pass a timing flow and still send the previous word's bit.
     - major
     - The datasheet gives the arrival window of d at the pins relative to the ck2 rising edge, measured over corners.
     - ``retimer`` bench: the window passes from -7.5 to 257.5 ps at tt, -7.5 to 260 ps at ss and -5 to 257.5 ps at ff, held by the project's own rows ``d_window_early`` and ``d_window_late``. Constraining the logic to it and a lane run with d at its limits are pending (logic).
