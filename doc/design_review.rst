Design review
=============

The plan was read against the specification by reviewers who had no part in it. Each row below is a failing case that they showed, the fix that the design now carries, and the bench or run that covers it. The status column says what the latest run showed.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 18 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Search ratchet: with the comparator offset favouring the live input and the loss changing by under a millivolt a code near the peak, every code beats the held level and the search walks to code 15.
     - blocking
     - The held level never falls. The track-and-hold adds a designed positive step of 4 to 6 mV to every held level, and the detector slope is designed for 40 mV/dB.
     - trim bench with the offset at both signs; logic bench staircase case
     - Hold step 4.0 to 4.6 mV at slow_cold, 5.8 to 6.1 mV at typ and 6.8 to 6.9 mV at fast_hot over the hold-edge sweep (signoff sim thold_edge, 2026-12-22). The fast_hot step is above the 6 mV aim, which the detector slope of 68 mV/dB or more (signoff sim detector, typ and slow_hot, 2026-12-22) keeps at 0.15 dB. The first cut's offset runs applied no offset (design notes, Offset rows that ran without their offset). With -3 and +3 mV applied, the searched code is at most 0.074 dB above the best at every corner, and with L4 detuned the search walks from code 0 to code 9 and no further (signoff run, 2026-12-23). The step is now 5.4 to 6.6 mV over the corners and the hold-edge sweep (thold_edge, 2026-12-23). In the whole trim run the held level follows the live level by 0.15 of its change and gives it back when the live level returns, through the comparator's input capacitance, so it stays the step above every lower level and a better code needs the step and offset times 1.18 (signoff sim thold_droop, typ, 2026-12-24; design notes, Held level in the whole trim run).
   * - R2
     - The comparator reset edge coupled about 13 mV onto the held level when it was also the hold edge.
     - blocking
     - Strobe at 10 ns, reset and register at 15 ns, track from 15 to 20 ns with the comparator in reset, hold at the 20 ns clock edge straight from the clock pin.
     - thold_edge bench, hold edge shifted by plus and minus 300 ps
     - Held minus live moves by 0.3 mV at typ and 0.6 mV at slow_cold over plus and minus 300 ps of hold edge (signoff sim thold_edge, 2026-12-22). Closed at those corners.
   * - R3
     - The detector output could not charge the hold capacitor in 4 ns at slow_cold, and an nMOS switch had too little gate drive.
     - blocking
     - A source follower drives the track-and-hold, the switch is a transmission gate sized at slow_cold, and the hold node is preset before code 0.
     - thold_step bench at slow_cold for steps of 300, 10 and 1 mV
     - Acquisition error after 4.5 ns at slow_cold is -0.25, 0.00 and 0.01 mV for 300, 10 and 1 mV steps (signoff sim thold_step, slow_cold, 2026-12-22). Closed.
   * - R4
     - The logic clock ran outside trim, about 40 uA on vdd_trim against 10 uA.
     - blocking
     - The logic gates its own clock with the kit's clock-gating cell from trim_start to trim_done.
     - standby bench, synthesised logic on transistors with clk running
     - trim_off_ua = 5.37 uA at typ and 85 C, with the logic at 1.32 uA before trim_start and after trim_done (signoff sim standby, typ, 2026-12-22). The other corners run in CI.
   * - R5
     - The bank centred on the match point made code 0 the best at every corner, and choosable codes at the wcs corners missed ANT return loss.
     - blocking
     - The bank is centred on the Tx-loss optimum with the best code between 2 and 13, and the RF rows are judged on every choosable code.
     - sparam bench, all codes in both modes
     - Best code 7 at typ, 3 at slow_cold, 1 at slow_hot and 10 at fast_hot (signoff sim sparam, every corner, 2026-12-22). Every RF row holds over the choosable set at every corner, with ANT return loss of at least 10.4 dB. The slow_hot best code lies outside the 2 to 13 aim and the return loss at the best code is under the 13 dB aim, so the bank centring stays open as a margin item. With the detector on, as during trim, the best code is 6 at typ, 2 at slow_cold, 0 at slow_hot and 7 at fast_hot (signoff run in CI, 2026-12-23).
   * - R6
     - An off switch with its source at vss saw 1.95 V across drain and source at 6 dBm.
     - blocking
     - Drain and source of an off switch are held at the same bias and the source is bypassed to vss.
     - p1db bench, peak Vds and Vgd of every switch
     - At 6 dBm the peak Vds of M3 is 0.70 V and its peak Vgd 1.00 V. The first device reaches 1.5 V at 12.3 dBm, which also rates p1db (signoff sim p1db, typ, 2026-12-22).
   * - R7
     - The trim current bench with the logic on transistors at the 60 GHz time step would take about 45 CPU minutes.
     - CI time
     - trimcur sums two runs, the front end with the tone over three code slots and the logic on transistors over a whole search without it.
     - CPU time printed per bench run
     - Not met. One whole-circuit trim run took 25 to 30 CPU minutes in the first cut and now takes 890 to 950 CPU seconds (signoff run, 2026-12-23), against an aim of 6 minutes in this plan and 10 in the revised one (R15).
   * - R8
     - The RF rows could only ever be schematic figures in a configuration of kind models.
     - plan gap
     - Once drawn, swcore and trimbank get their layout key in the models configuration and a configuration of kind analog of their own.
     - not built yet (layout)
     - open
   * - R9
     - The loss budget under-counted L3 and the feed resistance of the MIM capacitors.
     - cosmetic
     - Budget recomputed from the cascade.
     - sparam bench, loss per code and mode
     - Tx loss 1.74 dB and Rx loss 2.14 dB at typ (signoff sim sparam, typ, 2026-12-22), in line with the recomputed budget.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 18 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - With separate followers for the live and held levels, their mismatch (about 4 mV at 3 sigma) adds to the comparator offset and no row sees it.
     - blocking
     - One follower drives both the comparator live input and the track-and-hold, so its offset cancels.
     - envdet netlist; trim bench with the offset at both signs
     - Fixed. envdet has one follower, whose output is both the comparator's live input and the track-and-hold input, and the track-and-hold carries a twin of the hold capacitor on the live side. The first cut's runs with -3 and +3 mV in fact applied no offset (design notes, Offset rows that ran without their offset). With the offset applied, the searched code is at most 0.074 dB above the best at every corner (signoff run, 2026-12-23).
   * - S2
     - A fused part that powers up without a reset can apply a random code or leave the detector on.
     - blocking
     - The reset pin must be high at every power-up and may stay high in service. An Icarus case starts from random flip-flop states with no clock.
     - logic reset test
     - Fixed. The reset pin is stated as high at every power-up. The reset test starts from random flop states with reset high and no clock, and gives powerup_failures = 0 (signoff sim logic, 2026-12-22), kept as the project's row logic_powerup.
   * - S3
     - With off islands at vdd, the off switch sees 1.64 V gate to drain at 6 dBm and 1.32 V.
     - blocking
     - Off islands are held at about vdd/2 from a mid rail in the gate driver.
     - p1db bench, stress_limit_dbm
     - Fixed. Off islands sit at vdd/2. At 6 dBm the off M3 sees 1.00 V peak from gate to drain, and the first device reaches 1.5 V at 12.3 dBm (signoff sim p1db, typ, 2026-12-22). The project's row offstate_stress fails when that power falls below 6 dBm.
   * - S4
     - An asynchronous start can let a runt clock pulse split the state of the search logic.
     - blocking
     - The captured start only opens the clock gate and feeds a two-flop synchroniser on the gated clock, and every other flip-flop holds until its output is high.
     - logic RTL; logic bench
     - Fixed. start_seen only opens the clock gate and feeds a two-flop synchroniser on the gated clock, and every other flop holds until the synchroniser's output is high. The logic bench passes with failures = 0 (signoff sim logic, 2026-12-22). No bench drives a runt pulse, because d_cosim and Icarus cannot make one.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 18 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R10
     - At 12 dBm into TX, the datasheet's limit of use, the disabled detector rectified the tone through its mirror and drew 93.5 uA outside trim at fast_hot. The row passed only because its bench drove 6 dBm.
     - blocking
     - A pMOS header on the detector's diode load and mirror, opened by the enable, breaks the rectifying branch.
     - standby bench at 12 dBm at every corner
     - Fixed. trim_off_ua is 2.68 uA at typ and 3.84 uA at fast_hot with 12 dBm at TX and the clock running (signoff run, 2026-12-23). The detector draws 0.07 uA of it.
   * - R11
     - Tx loss spanned under 0.1 dB over the codes at typ, so the trim rows passed for any code and the search kept code 0 in every run.
     - the trim rows cannot fail
     - The bank's best code is held between 2 and 13 at every corner, and the search is proven in a detuned case (R21). A bank whose lowest-loss code is also its best-match code was shown out of reach with an sg13_lv switch (design notes, Bank loss against the match).
     - rows best_code_range, trim_resolution and trim_resolution_guard
     - Best codes 7, 4, 2 and 11 (signoff run, 2026-12-23). In the detuned case code 0 lies 0.23 dB above the best and the search stops 0.041 dB above it, at code 9 (same run). The nominal runs still keep code 0, which meets their rows.
   * - R12
     - The trim gap subtracted the best loss with the detector on from the loss after trim_done with the detector off.
     - misleads
     - il_gap_db now comes from the search's own loss of the found code, and the loss after trim_done is printed apart as il_trimmed_db.
     - trim_typ, trim_offset
     - Fixed in benches/trim_post.py, with a test whose trimmed loss differs from the search loss.
   * - R13
     - p1db and detector ran at code 7, which no search found.
     - misleads
     - Both benches take the Tx loss of every code at 60 GHz first and run at the choosable code of highest loss.
     - p1db, detector_slope
     - Fixed. Both run at code 15 at typ, slow_cold and slow_hot and at code 0 at fast_hot (signoff run, 2026-12-23).
   * - R14
     - The trim bench rebuilt the front end, strobe gate and comparator instead of instantiating the top cell.
     - misleads
     - The trim bench instantiates pohtrimswitch. The offset is a threshold shift of the comparator's first input device, set from the bench.
     - trim_typ, trim_offset
     - Fixed. The review also found that every earlier offset run had applied no offset, because the deck's own default overrode the row's value (design notes, Offset rows that ran without their offset).
   * - R15
     - One trim run cost 25 to 30 CPU minutes.
     - CI time
     - The deck keeps ngspice's truncation tolerance at its default and its step limit just under 1 ps.
     - CPU time of every trim run
     - 1533.7 s before and 866.6 s after at typ (signoff sim trim, typ, 2026-12-23), against an aim of 600 s. See the datasheet's section on the simulation cost.
   * - R16
     - At slow_cold the detector read 60 mV at -1 dBm with the follower's sink in triode.
     - margin
     - The follower is 96 um wide on the same sink, which lowers its gate-source drop by about 100 mV.
     - detector at -3 dBm at slow_cold
     - Before the fix the slope at -3 dBm was 7 mV/dB, after it 33 mV/dB (detector at -4, -3 and -2 dBm, slow_cold, signoff sim, 2026-12-23). The case is kept as the crossing slow_cold_tone_low of make crossings.
   * - R17
     - 10 fF more at ANT moved the best code by about seven.
     - the bank no longer brackets its optimum
     - The bank and L4 are re-centred on the extracted core once swcore and trimbank are drawn.
     - best_code_range on the extracted core
     - Open until the layout exists. With an ideal 5 fF added at ANT the best code moves down by 2 to 4 and reaches 0 at slow_hot (plain ngspice on the sparam netlists, 2026-12-23).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 18 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R18
     - Circuit faults planted in swcore or trimbank would only break LVS once those are drawn.
     - blocks the faults check
     - Circuit faults sit where a patch still changes what the rows simulate: in a block that stays schematic or in the level above a drawn block.
     - [[fault]] in the sign-off configuration
     - The first circuit fault fed the M4 gate driver in gatedrv from mode instead of its complement, and gave 5.0 dB of isolation at typ against 18 dB (signoff sim sparam, typ, 2026-12-23). Since gatedrv is drawn, the fault sits in the front end, which wires the core's M4 gate pin to g3, so that the rows still simulate it. The model fault comes with the model.
   * - R19
     - A bank wide enough to fail a search that stands still leaves choosable codes with under 10 dB of ANT return loss.
     - blocks ant_rl_tx
     - The bank's span is set by ANT return loss first, and the search is proven in a detuned case.
     - sparam, every code in both modes
     - sparam prints each code's excess loss and return loss in both modes. Every choosable code keeps at least 10.2 dB at every corner (signoff sim sparam, every corner, 2026-12-23).
   * - R20
     - Extraction writes one device a finger, which would make the trim run 1.65 times as costly.
     - blocks CI
     - The bank switches have two fingers instead of four, and the trim run was cut (R15). One extracted run is measured as soon as the first GDS exists.
     - CPU time of every trim run
     - Open until the layout exists.
   * - R21
     - The inductor tolerance alone moves code 0's excess by only about 0.1 dB, and nothing held the detuned case once the bank is re-centred.
     - the row cannot fail
     - L4 alone is detuned (l4tol), to 0.76 of its value on the first-cut schematic and to 0.47 on the drawn core, with a guard row on code 0's excess in the same run. A copy whose search has its comparison inverted is run once outside CI (make inverted-sense).
     - trim_resolution, trim_resolution_guard
     - trim_resolution 0.041 dB and its guard 0.232 dB (signoff run, 2026-12-23). The inverted-sense copy was not caught: it takes every code and ends at code 15, which is the best code in this case, so its gap is 0 dB (make inverted-sense, 2026-12-23). A case that catches it needs both ends of the bank more than 0.15 dB above the best, which a span set by ANT return loss does not give. It stays listed in signoff/pending. On the drawn core with L4 at 0.47, trim_resolution is 0.0236 dB and its guard 0.2506 dB (signoff sim trim, typ, 2026-12-24), and the inverted-sense copy again ends at the best code 15 and passes; the logic bench around the model catches it (183 failed checks).

Review of the specification built
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 18 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R22
     - No deck held the inductance of the drawn RF path. The txn and rxn trunks ran 54 um from the core's edge to the DC blocks, about 17 pH from pin to shunt device, and with all three inductors 15% high ANT return loss fell to 8.1 dB at typ.
     - blocks ant_rl_tx and ant_rl_rx in silicon
     - The inner pins sit at their devices, so no trunk remains between a pin and the first device, and each lumped inductor is the value between two pins. The two trunks that remain, from the drain taps to CTX and CRX, are estimated by the layout script (9.08 pH and 0.139 ohm each) and placed by afe at the tx and rx pins. L3, L4 and L5 keep 133, 126 and 100 pH.
     - sparam at every corner with the estimates; crossings with the estimates at half and one and a half times
     - Tx loss 2.06 to 2.16 dB and ANT return loss at least 13.6 dB in both modes over the choosable codes (signoff sim sparam, every corner, 2026-12-24). Every RF row holds at all 16 crossings, with ANT return loss of at least 11.99 dB, and the wiring at half and one and a half times moves Tx loss by at most 0.07 dB (signoff sim sparam on the crossings, 2026-12-24).
   * - R23
     - sparam and p1db reached their operating points only through gmin stepping, with vmax warnings of bank resistors on the way.
     - misleading figure
     - The detector's output had no DC path outside trim. A clamp now holds det at vss when the detector is disabled. Newton also could not cross a driver chain whose pin is high, so the RF benches start each operating point with the control pins low and release them. The extracted resistor bodies were not the cause, so no tool row is needed.
     - sparam and p1db logs
     - Partly fixed: no gmin stepping and no vmax warning in any operating point of sparam and p1db at typ, slow_hot and fast_hot, and no transient fallback at any corner; at slow_cold every operating point still passes through dynamic gmin stepping, which completes (CI run of commit 44a20f1, 2026-12-24). Still open and listed as rf_operating_point_slow_cold.
   * - R24
     - The macro's sign-off costs about 350 CPU minutes, so CI would not finish on two cores.
     - breaks CI on a two-core machine
     - A CPU budget for the sign-off, printed by CI, and cuts of the trim run and the block benches.
     - CI log of CPU seconds per run
     - Fixed: CI prints the CPU seconds of every run, each bench's sum and the total. The macro's sign-off took 11,645 CPU seconds against 12,000, each trim run 396 to 419 against the aim of 600, and the whole CI 27.5 minutes on eight cores (CI run of commit e0e4b92, 2026-12-24). What was cut and what was not is in the datasheet (Simulation cost).
   * - R25
     - The datasheet did not say what the trim can correct, while the bank's own loss keeps the lowest loss at code 0 and the ANT resonator's loss does not depend on the bank.
     - misleading to the user
     - The datasheet states the trim's authority, with the spread of Tx loss and ANT return loss over the codes at every corner, nominal and with L4 at 0.65 and 0.47.
     - datasheet, What the trim can correct
     - Written from signoff sim sparam at every corner, nominal and with l4tol at 0.65 and 0.47, 2026-12-24.

Review of the plan for the drawn, costed macro
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 18 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R26
     - Once sacomp is extracted, the trim bench's offset alter of XMPP1 names no device, or one finger of sixteen.
     - blocks trim_offset once sacomp is drawn
     - The offset lines are written from the extracted netlist for every finger on inp, and the bench stops on a count mismatch.
     - trim runs with the offset at both signs; tests of benches/offset_fingers.py
     - Fixed: benches/offset_fingers.py writes one alter a finger from the run's own netlist and writes nothing on a count mismatch, so the source line stops the run. The drawn comparator has four fingers on inp, and the detuned trim case with 3 mV applied found its code within 0.0201 dB (signoff sim trim, typ, l4tol 0.47, vos 3 mV, 2026-12-25). A read-back of the injected offset in the comparator bench is not built; the script's tests cover the count.
   * - R27
     - l4tol and ltol scaled only the lumped inductors, so with wiring counted L4 at 0.47 would move its total to only about 0.54.
     - the detuned case vanishes
     - ltol scales every wiring estimate with the inductors. No estimate lies in series with L4, because its pins sit at the devices, so l4tol moves L4's total in full. sparam prints each inductor's total between the pins and each trunk estimate.
     - trim_resolution and its guard; the totals printed by sparam
     - L4's total is 59.2 pH at l4tol 0.47 (signoff sim sparam, typ, 2026-12-24). trim_resolution 0.021 dB and its guard 0.229 dB (signoff sim trim, typ, l4tol 0.47, 2026-12-24).
   * - R28
     - Removing the devices that switch nothing saves at most about 19% of a trim run, and drawing sacomp at its schematic finger counts adds about 24%.
     - breaks the CPU budget
     - Drawn finger counts chosen from the budget, a lever on evaluations per point, and the device count printed beside each trim run's CPU seconds.
     - CI log
     - Partly fixed: the trim run's time points were halved with a pre-warped tone, 36 transistors that switch nothing were removed, and CI prints each trim run's transistor count (155) beside its CPU seconds (CI run of commit e0e4b92, 2026-12-24). The drawn trim path was drawn with fewer, wider fingers (track-and-hold 19, detector 22, comparator 46), and the trim run now holds 177 transistors and takes 533 to 582 CPU seconds, so the macro's sign-off takes 15,813 CPU seconds and misses its budget, which signoff/pending lists (CI run of commit b9d65cc, 2026-12-25).
   * - R29
     - A macro LVS cannot match a top with ideal inductors and wiring elements, and the routes from swcore to the macro edge have no estimate.
     - breaks the macro's LVS and margin
     - One macro cell with the inductor nodes as RF pins, the inductors and estimates beside it in the benches, and estimates for the assembly's own routes.
     - LVS and sparam of the macro cell
     - Not built yet: the macro is not assembled. signoff/pending lists macro_assembly.
   * - R30
     - The L5 fault patch and the model's inductor parser matched literal inductor lines that re-centring rewrites.
     - breaks CI
     - The inductor instances take named values from .param lines of the front end, which the model bench reads, and the model reads the wiring estimates from the file that the netlist includes. The patch was refreshed with the change.
     - faults in the sign-off run; tests of the model bench with a parameterised inductor line
     - The L5 fault fails model_agreement with 2.08 dB at typ, and the model agrees with the transistors within 0.0063 to 0.0090 dB (signoff sim model, every corner, 2026-12-24).

Review of the built macro
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 18 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R31
     - thold_mismatch drove antn from an ideal source at a live level of about 0.58 V and tracked once from the preset, so its 4.03 to 6.53 mV step held the follower's overshoot, while the whole trim run showed about 2.9 mV with the pull taken out.
     - blocks hold_step_mismatch in substance
     - The hold-step benches run the search's first slots with the trim run's clock, take, ph and drive at code 0's level. The step capacitor was sized on them to 1.9 um square.
     - thold_edge, thold_mismatch, and the whole trim run at typ
     - Fixed: 5.08 to 6.05 mV over the corners and the hold edge moved by 300 ps (signoff sim thold_edge, every corner, 2026-12-24), 5.44 to 5.76 mV over 30 samples at typ (signoff sim thold_mismatch, typ, 30 samples, 2026-12-24), and 5.65 mV in the whole trim run at typ (signoff sim trim, typ, no offset, 2026-12-24).
   * - R32
     - det_settle stepped 14 to 15 only, while after the fuse step to code 0 and at carries many units switch at once.
     - the row's figure misled
     - The bench steps fuse code 15 to code 0 and the carries 3 to 4 and 7 to 8, drives take as the search does, and reads code 0 at its hold edge and each carry at its strobe. The bank bit drivers are four times wider.
     - detector_startup, detector_ringing
     - Still open and listed: every figure is within 0.3 mV except the carry 7 to 8 at slow_cold, 0.452 mV with trapezoidal steps that agree from 0.5 to 2 ps (0.586 mV before with gear steps that had not converged; CI run of commit e0e4b92, 2026-12-24). signoff/pending lists detector_ringing with four attempts.
   * - R33
     - At nominal L4 every strobe is 8 mV or more negative, so a comparator stuck low passes trim_typ and trim_offset.
     - a check that cannot fail
     - Own row trim_offset_detuned: L4 at 0.47 with the comparator offset at plus and minus 3 mV, at every corner. make stuck-low runs a copy with the comparator output tied low.
     - trim_offset_detuned; make stuck-low
     - Fixed: the stuck-low copy fails trim_offset_detuned with 0.2295 dB against 0.15 dB (make stuck-low, typ, 3 mV, 2026-12-24; 1038 s of analysis).
   * - R34
     - p1db read 40 cycles from the operating point while the bias settles over tens of nanoseconds.
     - misleading figure
     - 12 dBm held 120 ns at fast_hot, the corner with the lowest stress limit, with a check that the device voltages have settled, run outside CI by make p1db-hold. A sweep held 15 ns a power did not settle by its own check and was not kept.
     - held_stress_12dbm of make p1db-hold; design notes, Power sweep held to a steady state
     - The worst device voltage at fast_hot and 12 dBm is 6 mV higher after 120 ns than after 40 cycles, which moves the stress limit about 0.04 dB lower; the 40-cycle figure stays in CI because the held sweep costs about 28 CPU minutes a corner. Held 120 ns, the worst device peak is 1.4223 V, 78 mV inside the rating, and moved 0.2 mV over the last 15 ns (make p1db-hold, fast_hot, 2026-12-24).
   * - R35
     - Code 0's take held the follower's overshoot, about 4 mV above the settled level at typ.
     - margin of the trim rows
     - take opens half a cycle before code 0 reaches the bank and stays high to code 0's hold edge, so the hold reaches the live level in three windows. thold_step reads the held level at code 0's hold edge against the settled live level.
     - thold_acquisition; the logic bench's check of the take window
     - Fixed: -0.048 to 0.030 mV at the four corners (signoff sim thold_step, every corner, 2026-12-24); in the whole trim run at typ the held level at code 0's hold edge is 413.27 mV against 413.16 mV at its strobe (signoff sim trim, typ, no offset, 2026-12-24).
