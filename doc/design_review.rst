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
     - Hold step 4.0 to 4.6 mV at slow_cold, 5.8 to 6.1 mV at typ and 6.8 to 6.9 mV at fast_hot over the hold-edge sweep (signoff sim thold_edge, 2026-12-22). The fast_hot step is above the 6 mV aim, which the detector slope of 68 mV/dB or more (signoff sim detector, typ and slow_hot, 2026-12-22) keeps at 0.15 dB. With -3 and +3 mV at the comparator input the searched code is at most 0.067 dB above the best at every corner, and the search never walked (signoff run in CI, 2026-12-23). In those runs it kept code 0 throughout, because no code beat code 0 by the hold step, so the runs show no walk but do not show the search taking a later code either. That stays open as a margin item of the bank.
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
     - Not met. One whole-circuit trim run took 25 to 30 CPU minutes at each corner (two signoff runs in CI, 2026-12-23), against an aim of 6. See the trim bench notes in the datasheet.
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
     - Fixed. envdet has one follower, whose output is both the comparator's live input and the track-and-hold input, and the track-and-hold carries a twin of the hold capacitor on the live side. The whole-circuit runs with -3 and +3 mV at the comparator input give a searched code at most 0.067 dB above the best at every corner (signoff run in CI, 2026-12-23).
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
