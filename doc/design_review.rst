Design review
=============

The plan was reviewed before any circuit was designed, by reading the specification, the plan and the locked rows and working concrete cases through them. A second reading of the plan added cases S1 and S2. The first lane was then reviewed as built (cases L1 to L4), the leg trim that replaced the first one was reviewed on the specification and the changed plan alone (cases T1 to T6), the built design was read again as a whole (cases B3 to B7, with B8 from a later reading of the datasheet), and the link model's rebuild was reviewed as a plan on the specification alone (cases M1 to M8, with B1, B2 and P1 to P3). Each table keeps a finding with its failing case, its severity, the fix taken into the design, and the bench or run that covers it. A test named as pending stands in ``signoff/pending`` until it is built.

Figures below are from the schematic (transistors in ngspice, no layout). Each names the bench and corner that printed it. They come from ``signoff sim`` runs of each bench while designing, on the cells as they stand, except those that name a CI sign-off run; the sign-off run's figures for the rows are in the README's results table, which names its run.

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
     - ``comparator`` bench at tt, ss and ff: offset at code 64 of -0.84, -0.88 and -0.94 mV, a step of 1.75, 1.82 and 1.81 mV a code, and a range from +100 to -137 mV at tt. ``logic`` bench cases at +65 and -65 mV calibrate, and +200 mV ends in FAIL with cause 3. ``mismatch`` bench at tt in the CI sign-off run of commit 7e18640, 20 seeds of 15 mV threshold sigma on every transistor: offset at trim 64 from -46.1 to +25.2 mV (sigma 19.2 mV), every calibration ended in DONE, with trim codes 49 to 90, at least 37 codes from either end.
   * - R2
     - An open vref floats at a gate, VDRV follows it, and a one-sided ready check passes, so calibration can end without a flag. A vref held at vdd passes too.
     - blocker
     - A 1 Mohm pull-down holds an open vref at 0 V. The ready check is a window (above vdd/2, below 7·vdd/8), taken after the offset trim and a settling wait, each step with its own time-out.
     - ``regulator`` bench: VDRV with vref open is 79 mV at ss, and with vref at vdd 661 mV unloaded and 560 mV under the 5.6 mA calibration load, so both fall outside the ready window (vdd/2 to 13·vdd/16, see T4). ``logic`` bench cases vref open, vref at vdd and vref at vdd under load at ss end in FAIL with causes 6 and 7 and no valid code.
   * - R3
     - A leg balanced over rcal alone carries VDRV/2, twice its driver operating point, and the pull-down error stacks to 6 ohm against ±5.
     - major
     - The chain is leg, 50 ohm, tap, 50 ohm, reference leg, with the tap compared to VDRV/2, so it balances at leg equal to reference with VDRV/4 across the leg, at any resistor corner. The replica is 24 instanced slices of each leg type.
     - ``cal`` bench (the joined chain in transistors, at the codes the logic found on the chain model): legs 49.78 and 49.68 ohm at tt, 50.40 and 50.81 ohm at ss, 49.54 and 49.41 ohm at ff. The ``drv`` bench reads every leg of the driver at its operating point at every corner, nominal and with doubled wires.
   * - R4
     - On a repeated bit at full de-emphasis VDRV supplies about 4.1 mA against 2.25 mA on a transition, and the replica adds 4.4 mA, so a pass device sized for 2.3 mA drops out.
     - major
     - The driver is idle during calibration, and the pass device is sized for 6.6 mA (dummy load and replica together) with 0.23 V across it at ss. The VDRV decoupling is 200 pF.
     - ``regulator`` bench: VDRV moves 2.4, 3.7 and 2.1 mV for a 2.25 to 4.1 mA step at tt, ss and ff, and stays within 2% at 6.6 mA at every corner and crossing. ``reg`` bench with the real driver at k=14 at tt, ss and ff, nominal and with doubled wires: peak current on repeated bits and ripple under PRBS7 in the README's results.
   * - R5
     - At idle entry about 3 mA of load vanishes and a PMOS pass device can't sink it, so VDRV overshoots and the first bits after idle exit launch with excess swing.
     - major
     - A dummy load (175 ohm and a switch) draws about the driver's mean current while idle, and a 0.1 mA bleed keeps the loop in regulation at any load.
     - ``regulator`` bench: highest VDRV in a 60 ns idle 451.5, 447.9 and 457.4 mV at tt, ss and ff. ``reg`` bench at tt, ss and ff, nominal and with doubled wires: VDRV never leaves the 2% band after idle exit, so the settling time reads 0 ns.
   * - R6
     - With 330 fF a side the pad misses 8 dB of return loss at ss.
     - major
     - The pad node budget is 297 fF nominal a side. The series resistor sits between the pad and the switches, and the trim network is on the supply side of the data switch.
     - ``pad`` bench: whole pad node at most 283, 293 and 273 fF at tt, ss and ff, with the shared trim network (T3). ``drv`` bench return loss at tt, ss and ff, nominal and with doubled wires, in the README's results (10.1 dB at ss in the run while designing).
   * - R7
     - If the four retimer streams are retimed so that a post window closes on the edge that launches the next bit, that window is held only by clock-to-output.
     - major
     - One flop a stream, shared by both selects, clocked by the phase that opens the window before its main window. The ck2 data edge sits midway between two sampling phases, and the bench phases are set once at tt.
     - ``mux`` bench, streams shifted by -20, 0 and +20 ps at tt, ss and ff: no main error, post error or runt at any shift and corner. A shorter scan passed from -32 to +26 ps at ss and from -34 to +24 ps at ff.
   * - R8
     - A five-transistor error amplifier has about 30 mV sigma of offset, so at 3 sigma with vref 1% low and 55-ohm legs the swing falls below 0.35 Vppd.
     - major
     - The input pair and the mirror are each built from four instances.
     - ``mismatch`` bench at tt in the CI sign-off run of commit 7e18640: VDRV error sigma 15.4 mV (-25.3 to +36.6 mV), lowest swing 0.427 Vppd (seed 13, VDRV 25 mV low), row ``swing_mismatch``. With 3 sigma of that offset low, vref 1% low and 55-ohm legs the swing works out to about 0.38 Vppd.
   * - R9
     - A 127-bit transistor eye compared with a long-run model eye differs by 21 to 31% with an exact model, and the aggressors' delay and swing were left free.
     - major
     - The lane's model error is taken with the model run on the lane's own bits, aggressor streams and delays, by the same eye code. The aggressors run at a lane's full swing (VDRV, 45-ohm legs, no de-emphasis).
     - ``lane`` bench at tt, ss and ff: ``model_error_pct`` with the model run on the lane's own 127 bits, aggressor streams and trained delay, by the same eye code (1.2 to 1.7% in the runs while designing). ``tests/test_link.py``: the model given its own waveform reads 0%, and swapping the aggressor streams changes it. The aggressor delay comes from the model's sweep in 1/16-UI steps.
   * - R10
     - The largest de-emphasis step, k=13 to k=14, is 0.83 dB, not 0.82.
     - minor
     - Corrected in the plan.
     - ``slice`` bench prints every step: largest 0.816, 0.818 and 0.814 dB at tt, ss and ff (k=13 to 14).
   * - S1
     - The trim codes are found on a model built from separately measured replica resistance and comparator offset. No bench joins the replica, switches, divider and comparator, so kickback on the kilohm divider or unequal switch resistance would go unseen while the leg rows pass.
     - major
     - The trim search runs on the joined chain in transistors (replica, switches, divider and StrongARM in one deck) and records the codes at which cal_out flips for both legs and both input orders. The model must take its decisions from the same deck.
     - ``cal`` bench at tt, ss and ff: the logic's trip codes on the chain model against a local search on the joined transistor chain, both legs and both orders; every trip matches within one code, and the legs at the codes found are 49.4 to 50.8 ohm. The chain model's decks are the joined chain's own (regulator, replica with its switches and divider, rcal on its pad, StrongARM, two strobes a decision).
   * - S2
     - The port table says only that d changes on ck2. The retimer passes d[i] straight through from the falling ck2 edge, so a d arriving 300 ps after the rising edge, inside a 500 ps cycle, would pass a timing flow and still send the previous word's bit.
     - major
     - The datasheet gives the arrival window of d at the pins relative to the ck2 rising edge, measured over corners.
     - ``retimer`` bench, with ``clkbuf`` in its clock path so that the window is taken at the slice pins: 0 to 267.5 ps at tt, 0 to 270 ps at ss and 0 to 265 ps at ff, held by the project's own rows ``d_window_early`` and ``d_window_late``. The lane launches d at 250 ps at ss and 0 ps at ff (L4). The logic's SDC holds d to 0 to 250 ps after the ck2 edge with the clock tree in the path, and the routed logic delivers it 213.96 ps after the edge at the slow library and 89.38 ps at the fast one (``flow`` bench, own rows ``flow_d_late_ss`` and ``flow_d_early_ff``).

Review of the first lane
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - At ss the pull-up needed code 97 to 111 of 127. The fingers were conductance-binary behind NMOS switches on the VDRV side with about 0.2 V of gate drive, and a fixed 800-ohm resistor and the data switch took a third of the leg, so one code moved the tap by 0.11 mV against 0.30 mV at tt. The straight and swapped halves landed 14 codes apart and every bench that needed codes stopped at ss.
     - blocker
     - A trim network shared by both legs on the pad side, a base finger and seven binary fingers each with a PMOS and an NMOS code switch meeting at ``mid``, and data switches of an eighth of the leg from ``mid`` to the rails. Nearly the whole leg is the network's conductance, so the step at the trimmed point is (50 - R_switch)²·g and moves only with the unit finger. A ``codebuf`` gives active-low pull-up code lines. Halves rule 16 codes (T2).
     - ``slice`` bench: codes 57, 97 and 28 (pull-up) at tt, ss and ff, with a step of 0.269, 0.201 and 0.354 ohm there (1.76:1), every code inside 16 to 111. ``cal`` bench: halves at most 9 codes apart at ss. Crossed corners: codes 30 to 89.
   * - L2
     - The lane cost about 17 CPU minutes at tt, 5 of them the transistor trim search that ``drv`` and ``reg`` repeated, and CI sat at its time-out edge with two corners.
     - blocker
     - Every bench takes its codes from the logic run in Icarus on a chain model that the bench characterises itself (40 to 53 CPU s, folded replica, dynamic source stepping). The lane, ``reg`` and ``drv`` decks fold identical slices into one instance with a multiplier (never in a deck that applies mismatch), which cut the lane's transient from 5.2 to 1.74 CPU s a simulated UI with no change in its figures.
     - CPU table and CI wall time in the README; the folded and unfolded lane gave the same errors, eye and energy to four digits at tt (design note on the lane run time).
   * - L3
     - Each comparator trim capacitor was its weight less ``0.15f*wire_scale``, so the doubled-wire rows never saw the trim's own wire load.
     - major
     - Each trim bit is 2^i unit cells of 0.2 fF, each with its own wire load and, after the mid-scale fault of the crossed corners, its own gate inverters.
     - ``comparator`` bench step 1.74 mV at tt with nominal wires and 2.17 and 2.13 mV at ss and ff with doubled wires; rows ``cmp_trim_mid_step`` and ``cmp_trim_mid_step_wire2``.
   * - L4
     - The lane launched d 60 ps after ck2 only, so a late d at ss or an early d at ff went unseen.
     - major
     - The lane launches d at the window's late end (250 ps) at ss and its early end (0 ps) at ff. The first run at ff showed the retimer's hold at the slice pins was short by the clock buffer's 10 ps, so the latch that holds d[i+4] gained a hold stage, and the retimer bench now drives its clocks through ``clkbuf``.
     - ``lane`` at ss and ff (0 errors in 127 bits in the runs while designing); ``retimer`` bench window 0 to 267.5, 270 and 265 ps at tt, ss and ff. The early end has no margin beyond the sweep's 2.5 ps step (design note on the early d at ff).

Review of the trim change
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The pull-up switches' gate drive follows VDRV. With vref 1% low and 3 sigma of regulator offset (VDRV 0.3855 V) at ss they are 1.8 times their tt resistance, the ss code reaches 108 to 114 and the step ratio against ff reaches 2:1.
     - major
     - The code switches are 6 to 11% of their finger and the data switch an eighth of the leg, and the ss code at nominal VDRV is 95, 16 codes from the top of the middle three quarters.
     - The ``mismatch`` bench gives 15.4 mV of regulator offset sigma at tt, so VDRV 0.3855 V at ss lies beyond 3 sigma. The case runs as own rows ``chain_pu_leg_vdrv_low`` and ``chain_pd_leg_vdrv_low``: bench ``cal`` at ss with vref_scale 0.8596 (VDRV near 387 mV). In the CI sign-off run of commit 7e18640 the logic found pu 111 and pd 92, 16 codes below the top, with legs of 50.27 and 50.62 ohm on the joined transistor chain.
   * - T2
     - The tap moves 1.047 mV an ohm at ss with the chain resistors high, so one code is 0.207 mV (0.153 mV with VDRV low), and healthy halves can lie 14 to 15 codes apart against a 12-code rule.
     - major
     - Halves rule 16 codes and a 64-code swapped window, in the logic's reset values and in ``mimet/cal.py``.
     - ``logic`` bench cases on the tt, ss and ff chain models; ``cal`` bench halves at ss (91 and 100, pull-up).
   * - T3
     - With a network for each leg the inactive leg's network floats on the pad, and 20 to 135 fF behind 41 ohm take the return loss to 6.4 to 8.0 dB at ss.
     - blocker
     - One network shared by both legs, with ``mid`` held at a rail by the active data switch, so nothing floats on the pad.
     - ``drv`` return loss at every corner, nominal and with doubled wires (README); ``pad`` bench whole pad node 293 fF at ss.
   * - T4
     - With vref tied to vdd and the calibration load on, the pass device is in dropout and VDRV at ss is only 0.46 to 0.58 V, below the 7·vdd/8 top of the ready window, so the check passes.
     - minor
     - The top of the window is 13·vdd/16 (top divider tap at 13·vdd/32). Healthy VDRV keeps 26 mV below it at the worst crossing (ff transistors at 0.665 V, vref 1% high, 3 sigma of offset).
     - ``regulator`` bench at ss: 560 mV with vref at vdd and 5.6 mA drawn, against 540 mV; ``logic`` case ``vref_at_vdd_loaded_ss`` ends in FAIL with cause 7.
   * - T5
     - The idle dummy load and the replica together draw 6.65 mA during calibration against a pass device budgeted for 4.6 mA.
     - major
     - Already held: the pass device carries 6.6 mA with 0.23 V across it at ss.
     - ``regulator`` bench: VDRV within 2% at 6.6 mA at every corner and crossing.
   * - T6
     - With code switches up to 29% of their finger the slow-cold crossing with low resistors goes non-monotonic.
     - minor
     - Each code switch is at most 11% of its finger at tt and binary in fins.
     - ``slice`` bench: the step at codes 16 and 111 and at the code found is positive at tt, ss and ff, and the legs are met at the four crossings. A sweep of all 128 codes at the crossings has not been run.

Review of the built design
--------------------------

The design as built was read again with one focus each on the transistor lane and its benches, the link model, the logic and the faults, and the documents as an integrator meets them. Cases B1 and B2 concern the link model and are taken up with its rebuild from block decks, in the last table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B3
     - Every chain deck starts from an operating point with the codes as static sources, but the logic strobes SETTLE_STROBE clocks after a code change. Bit 6 of a code line reaches 3,072 fins with its wire through a 2-fin inverter on VDRV, so a code buffer of any strength passed every bench.
     - major
     - The replica's code lines carry a wire load for each of the 96 half slices they reach. The VDRV stage of code bits 4 to 6 has 4, 8 and 16 fins. With the lines settled, the chain's VDRV/2 reference (2 kohm and about 6 pF) still followed a 64-code step with a time constant of about 15 ns at ss and gave wrong decisions 4 clocks after the step, so SETTLE_STROBE resets to 16 and a calibration takes 1092 clocks.
     - ``strobe`` bench (each code bit stepped towards turn-on on the driver and replica with their wire loads, strobed through the StrongARM SETTLE_STROBE clocks later, against a settled deck at the same codes): rows ``code_settle`` and ``code_settle_wire2`` at tt, ss and ff. In the CI sign-off run of commit 8823cc7 all 14 decisions equal the settled ones at every corner, nominal and with doubled wires, and the slowest line is pub6, with 1.57e-4 of its swing left at the strobe at ss (1.66e-4 with doubled wires).
   * - B4
     - The datasheet said calibration starts after reset, while the sequencer waits for CONTROL[0]. It gave no output common mode, coupling, pin loads, clock conditions, register access or idle power, and block references still carried figures of the replaced trim search.
     - major
     - The datasheet gains the start sequence with its timing, an interface-requirements table from the new ``pins`` bench, an access column and the trained post code for POST. Each section names its source (schematic, model or layout) and its run, and the block references of drv, reg, cal and the link model give the figures of one CI run.
     - ``logic`` case ``start_after_reset``: 4000 clocks after reset with ``cal_busy`` and ``cal_valid`` low, then ``cal_valid`` exactly 1092 clocks after a write of 0x0005 to CONTROL. ``pins`` bench at tt, ss and ff (run while designing at commit 092f655).
   * - B5
     - CI took 36 to 58 minutes against its aim of 30. The flow's detailed routing needed four passes after 959 violations in the first, the layout fault ran the flow again, and the mismatch bench repeated decks its figures did not need.
     - major
     - Pins placed by bus on their own sides and spread, cells padded and spread, the AO and OA gates of five inputs and then every gate whose short inputs sit on neighbouring M1 tracks left out of synthesis, the delay cell HB4xp67 kept for hold repair, and M2 and M3 held back in global routing, with every timing check as it was. The flow's OpenMP threads sleep while they wait, which cut global placement's CPU time tenfold on a loaded machine. The mismatch bench measures each seed's legs at the codes the logic reads, ends its offset and kickback decks soon after their last read and solves its kickback decks with KLU. Every bench's chain characterisation ends its comparator and kickback decks early, with the full span as fallback. The lane's bench sources follow their waves as functions of time, which set no breakpoints. The strobe decks stop once the latch has railed, the regulator deck starts with node shunts and 3 ns of idle, the driver bench solves 19 operating points where it solved 36, and the ``cal`` decision decks end 250 ps after the read edge. The comparator deck that the rows run takes only codes 64 (both orders) and 63, with the whole trim range in a generated deck outside CI, the strobe decks take 10 ps steps up to the unread first strobe, and the retimer's searches start at -7.5 and 260 ps, next to the edges last found. The project's own rows run longest first. The flow prints its routing passes. Every printed figure is unchanged except where a block reference or note states the change and its cause: the lanes' and the link model's figures, which moved with the lane's bench sources (at ff the trained post code is 7 instead of 8, lane runtime note), nine regulator figures in their fourth decimal, three comparator figures in their last digit and the flow's slacks.
     - Row ``flow_route_passes`` (at most 2) is not met: after five recorded attempts the router still needs three passes (360, 4 and 0 violations), and the row stands on the pending list with that figure. In the CI sign-off run of commit 9863df6, on a clean clone with an empty HOME, ``.ci/run`` took 1907 s against 3154 s for commit ccb4532: 44 s of set-up, 1491 s of spec rows and 371 s of faults, with 10289 CPU s in the command benches of the spec rows against 15282. In the CI sign-off run of commit 0d75db0, on a clean clone with an empty HOME and on a machine about twice as fast, ``.ci/run`` took 995 s: about 24 s of set-up, 726 s of spec rows and 245 s of faults, with 5258 CPU s in the command benches of the spec rows, inside the 30-minute aim. The project's CI run of commit 5f1bda3, on the slower machine and before the retimer's searches were moved, took 1910 s. The CPU table is in the README.
   * - B6
     - An illegal sequencer state returned to READY with ``cal_fail`` low, the reset test held several inputs at known values, and every time-out case expired in the straight half of a search.
     - minor
     - An illegal state goes to FAILED with cause 14 on the next clock. A step entered by an upset outside a calibration fails at once with its time-out cause. The analog-facing outputs hold while the sequencer stops.
     - ``logic`` cases ``illegal_state_after_done``, ``illegal_state_while_busy``, ``upset_outside_calibration``, ``reset_outputs_known`` with every input but the clocks and ``rst_n`` at X and then random, time-outs in the swapped halves and in both judging clocks: 38 cases, 0 failures, 0 unknown outputs. In the CI sign-off run of commit 8823cc7: 38 cases, 0 failures, 0 unknown outputs, 1092 clocks for a calibration.
   * - B7
     - dm, dmb, dp and dpb reach 48 predrivers but carried one wire load, the replica's code lines counted 48 where they reach 96 half slices, and the bench pads of the aggressors and the far end sat on the IP's vdd.
     - minor
     - Every serializer and clock net carries a wire load for each gate line it reaches (dm 48, each ck4 phase 12, ck2 8, the mux flop outputs 4), and the bench pads have their own supply. With these loads the lane at ss with doubled wires failed (15 of 127 bits wrong), so the ck2 drivers of the clock buffer were sized to keep ck2 on the phases and the mux output inverter was doubled. That lane then passed with an eye of 117.2 mV and 0.625 UI against 153.2 mV at nominal wires, and the data-dependent edge timing behind the loss lay in the mux tree's four-input NAND and the predriver's single-fin tap select. Each mux tree now has a tapered buffer of three inverters and the tap select two fins, and the lane at ss with doubled wires gave 152.5 mV and 0.844 UI with a model error of 6.5% in a run while designing. The retimer bench's clocks carry the slice's loads too, and with them the earliest d that the retimer takes moved from 0 to 2.5 ps after the ck2 edge at tt, ss and ff. A hold stage on the first input of ``sel2`` mended that but closed the window at ss with doubled wires, so it was taken out, and row ``d_window_early`` stood on the pending list until a shorter hold stage and a faster selector met it (design note on the early edge under the clock loads).
     - ``lane`` and ``drv`` rows at every corner, nominal and with doubled wires. In the CI sign-off run of commit 8823cc7, with the rebuilt link model's training, every lane got 0 of 127 bits wrong, with 166.44 mV and 0.922 UI at ss and 148.55 mV and 0.891 UI at ss with doubled wires, and 0.2548 pJ/bit at tt.
   * - B8
     - The datasheet's ±20 ps of ck2 came from a sweep of stream edges, and its lane widths, read at the delay worst for height, were called worst.
     - minor
     - Both rows say what was measured.
     - None; documents only.

Review of the link model's rebuild
----------------------------------

The rebuild of the link model from block decks and the ladder's network (cases B1 and B2 of the built design, P1 to P3 of the changed plan) was given, as a plan of the model's structure, to a fresh reviewer with the specification and nothing else of the project. The reviewer worked its cases on a toy channel of its own (a 100-ohm line of 0.6 ns with skin and dielectric loss of 6 dB at 8 GHz, FEXT of -26 dB) and on small decks of its own, so its figures show the size of each effect and are not MIMET's. Its findings are M1 to M8.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - The model took its victim terms from the lane's own deck, so its agreement with the lane checked the lane's linearity.
     - major
     - The victim's terms come from transmitter block decks with no channel in them (tx_slice from the d pins into 50 ohm a pad to a held VDRV/2, eight edges a post code, k = 0 and 14), its impedance and noise from held decks, and the channel from the ladder's own 12-port network with the lane's terminations. The package imports no bench, and the lane deck serves the comparison only.
     - ``lane.model_error_pct`` (row ``model_agreement``) at every corner, nominal and with doubled wires; ``tests/test_link.py`` runs the new terms end to end on the behavioural slice against its own lane (under 3%).
   * - B2
     - The model's eye and error rate were one PRBS15 period, and the rate read log10 -875.
     - major
     - A worst-case eye and a statistical eye at 1e-12 from the same terms (rows ``model_eye_height_1e12`` and ``model_eye_width_1e12`` at ss), with the driver's noise from ``.noise``, a stated receiver noise and jitter, and the PRBS15 eye kept as the third figure.
     - ``tests/test_link_eyes.py`` (a pulse of known peak distortion, a two-cursor eye against its closed form at 1e-12, a jittered edge's width, a late phase); bench ``model`` at ss.
   * - P1
     - The model's channel was the analytic line, 20 ps of group delay away from the ladder at 16 GHz.
     - major
     - The model cascades the ladder's own netlist section by section, and the generator holds the ladder's group delay within 4 ps of the line's to 16 GHz (72 sections).
     - ``tests/test_link_ladder.py`` (against ngspice's ``.ac`` of the same netlist to a part in 1e6); ``make channel-check``; row ``model_agreement_delay`` (the lane 0.25 UI from the trained delays at ss).
   * - P2
     - The new decks and lanes would add about CI's whole budget.
     - major
     - All eight edges of a post code in one deck, the comparisons away from the trained point at ss only, the channel in numpy instead of twelve ``.ac`` runs, the serializer's seeds once at tt.
     - The CPU table of the README from one CI run.
   * - P3
     - The four phases' nominal timing errors are in the block decks' edges already, so adding the measured errors would count them twice.
     - minor
     - The statistical eye takes the worst seed's errors less those of the run with no draws as fixed per-phase offsets.
     - ``tests/test_link_eyes.py`` (one phase 5 ps late); row ``model_eye_width_mismatch``.
   * - M1
     - As planned, the worst-case eye took each earlier edge's extremes alone, which allows patterns that cannot occur (two rising edges in a row) and gave -51.5 V for an eye of 167.9 mV on 60 edges. The crosstalk at its worst sign was 22% pessimistic, and with earlier bits only the width read 1.23 UI where two later bits give 0.89 UI.
     - blocker
     - Each bit contributes the pulse of a lone 1 of its phase and a pair term with the bit before it, exact for unequal edges. The 12 bits nearest the sampled one, one later bit among them, are enumerated for each phase, and the rest is bounded by its peak distortion. The statistical eye walks the same terms as chains of two-valued contributions.
     - ``tests/test_link_eyes.py``: enumeration against direct sums of unequal edges and phases, the chains against full enumeration, slow precursors and unequal crosstalk edges.
   * - M2
     - An edge held to the end of a 320-UI FFT window wraps round to its start, 38 mV at the main cursor of a 0.9 V source.
     - major
     - Each far-end response is the inverse FFT of the transfer times the spectrum of the edge's derivative, integrated afterwards, with the bulk delay taken out and put back.
     - ``tests/test_link_network.py``: an edge through a delayed low pass against its closed form, and the real ladder's edge against a transient of the ladder with 50-ohm ends within 1% of the step.
   * - M3
     - Edges 6 UI apart reach two of the eight pairs of phase and direction.
     - major
     - Edges 4 and 5 UI apart in turn, so each phase launches one rising and one falling edge.
     - ``tests/test_link_tx.py``: every phase rises and falls once.
   * - M4
     - With the clocks held at DC, an opaque latch can settle between its states, so an ``.ac`` or ``.noise`` at a held bit may be taken at no real state.
     - major
     - A deck of its own prints the driver's inputs and pad levels at its operating point, and the bench stops unless every input sits within 5% of its rail and the launched level is within 1% of the edge deck's. Every held deck runs one analysis, because a second operating point in the same deck failed on source stepping at ss and ff where the first had converged.
     - ``tests/test_link_tx.py``; every held deck of bench ``model`` and ``lane``.
   * - M5
     - Twelve ``.ac`` runs of the ladder in every model and lane run would cost about 7900 CPU s a CI run.
     - major
     - The ladder's network is cascaded in numpy from its netlist, about a second at 3201 frequencies.
     - ``tests/test_link_ladder.py`` against ngspice's ``.ac``.
   * - M6
     - Windows cut from each bit's slot at the d pins miss the edge's own de-emphasis step, because the pad edge comes 4.5 UI or more later.
     - major
     - Each edge is cut from one UI before it leaves the pads, found from the measured latency (7.2 UI at tt), until the next edge is about to leave, and must settle within 1% over its last UI.
     - ``tests/test_link_tx.py``: edges with a latency of 8.3 UI and phase shifts cut per phase; an edge that does not settle fails.
   * - M7
     - The 1010 pattern shows only four of the eight edges, whole-pulse shifts hide part of the loss, the errors measured at tt are applied at ss, and a tt-only bench reaches one temperature.
     - minor
     - The offsets shift both edges of their phase. The serializer's seeds run at tt, as the issue sets, and the figure at ss is stated as taking the tt errors.
     - Row ``model_eye_width_mismatch`` at ss; the serializer bench's reference. Both patterns and the other corners were not run.
   * - M8
     - The lane comparison passes a crosstalk term 50% too small or too large (+14.4% and -14.4% on the toy), and the channel check uses Sdd21 alone.
     - minor
     - The network's crosstalk path is checked on its own: a transient of the ladder with a bench aggressor behind 45-ohm legs, 0.2 pF pads, 100 ohm at the far ends and 50 ohm a pin at the victim's near end, against the model's far-end crosstalk with the same terminations.
     - ``tests/test_link_network.py``: the model's crosstalk lies within 2.65% of the transient's 18.1 mV peak (limit 10%), and the same response made half again larger is caught. It is a test, not a row, and does not run the lane's own pads or driver.

