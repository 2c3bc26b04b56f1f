pohtrimswitch datasheet
=======================

pohtrimswitch is a 57 to 66 GHz SPDT transmit/receive switch for IHP SG13G2. It connects ANT to TX in Tx mode and to RX in Rx mode, with 50 ohm ports that are DC-blocked inside the macro. Its ANT resonator carries a 4-bit capacitor bank that is trimmed once at production test. You start the trim with a 0 dBm 60 GHz tone at TX, read the found code and blow it into fuses, and from then on the macro applies the fused code with no clock.

The switch core (swcore) and the trim bank (trimbank) are drawn, and every figure of a bench that holds them is simulated on their extracted netlists, with capacitance only, and with the estimated series inductance and resistance of the drawn RF trunks beside them. The gate drivers, detector, track-and-hold, comparator, inductors and the kit's buffer cells are schematic netlists in the same decks, with estimated wire loads on the detector and track-and-hold. The trim logic is delivered as SystemVerilog and goes through the kit's stock OpenROAD flow, and a real-number SystemVerilog model of the macro is delivered for your system simulations.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - tx, ant, rx
     - RF
     - 50 ohm ports, DC-blocked inside the macro
   * - mode
     - input
     - 1 selects Tx, 0 selects Rx. Works with no clock.
   * - trim_start
     - input
     - A rising edge starts a search in Tx mode. It is captured with no clock and ignored in Rx mode.
   * - reset
     - input
     - Active high, asserts asynchronously. It clears a held search result and stops a running search. Reset must be high at every power-up, and it may stay high in service.
   * - fuse_code[3:0]
     - input
     - Fused code, applied to the bank whenever no search result is held. Works with no clock.
   * - clk
     - input
     - 100 MHz from the tester, needed only during trim. It may run at any other time.
   * - trim_done
     - output
     - High from the end of a search until reset.
   * - code[3:0]
     - output
     - The found code, valid while trim_done is high, and 0 otherwise.
   * - vdd
     - supply
     - 1.2 V (1.08 to 1.32 V) for the switch and bank drivers
   * - vdd_trim
     - supply
     - 1.2 V for the detector, track-and-hold, comparator and logic. Tie it to vdd in use. It is a separate pin so that its current can be measured.
   * - vss
     - ground
     -

Operation
---------

In Tx mode the Tx shunt device M3 is off and its off-state capacitance forms the TX-side capacitor of a C-L-C pi network with L3 and the ANT node. The Rx shunt device M4, twice the size of M3, is on and turns L4 and the ANT-side capacitance into a parallel resonator that the Tx path does not see, which also isolates RX. Rx mode is the mirror image. Every drain and source of a switch device sits on a DC island biased through rhigh resistors. An off device has its islands at vdd/2 from a mid rail in the gate driver, so that its gate-drain voltage stays inside the kit's 1.5 V rating at 6 dBm. An on device has its islands at vss.

Trim sequence
-------------

Hold reset high through power-up and release it before the trim. Select Tx mode, apply the 0 dBm 60 GHz tone at TX and run clk at 100 MHz. A rising edge on trim_start enables the detector and opens the logic's clock gate. Two clock cycles later the search begins at code 0. Each code is applied for two cycles (20 ns).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Time in a code slot
     - Event
   * - 0 ns, rising edge
     - The next code reaches the bank. The ANT level, the detector and its follower settle.
   * - 10 ns, rising edge
     - The comparator is strobed with the live level against the held level.
   * - 15 ns, falling edge
     - The comparator resets. The logic registers the decision and, if the live level was higher, the code. Code 0 is always taken.
   * - 15 to 20 ns
     - The track-and-hold tracks the live level if the code was taken. Code 0's take opens 20 ns earlier, at the falling edge before code 0 is applied, so code 0 is also tracked from -5 to 0 ns (at the fused code's level) and from 5 to 10 ns.
   * - 20 ns, rising edge
     - The clock edge opens the track-and-hold, before the next code reaches the detector.

The track-and-hold adds a designed positive step of about 5.6 mV at typ (5.08 to 6.05 mV over the corners and a hold edge moved by 300 ps either way, at code 0's live level in the trim run) to every held level, so the held level never falls below the level that it holds and small errors cannot walk the search away from the best code. A code is therefore taken only when its level beats the best so far by about 0.1 dB, and the search stops at a code within about that of the best. After code 15 the logic applies the best code to the bank, raises trim_done, drives code[3:0], disables the detector, preamplifier and comparator, and stops its own clock. The whole search takes 34 clock cycles from the first clock edge after trim_start.

.. figure:: plots/trim_run.png

   One whole-circuit trim at typ with the logic in co-simulation: ANT power, the live and held detector levels at each clock edge, the live level minus the held level at each strobe, and the bank code (drawn by benches/plot_trim.py from `signoff sim trim`, typ, no offset, 2026-12-24, run 13).

At typ the ANT power falls from code 0 to code 15, so every strobe after code 0 finds the live level below the held level and the search keeps code 0. Before code 0 is applied the held level follows the fused code's level (399.4 mV), and at code 0's strobe it is 413.14 mV against a live level of 413.16 mV. At code 0's hold edge it is 413.27 mV, 0.11 mV above code 0's level at its strobe, so no overshoot of the follower is held (run 13). One slot later the held level is 418.59 mV while code 1's live level is 2.19 mV below code 0's, so the step with the pull taken out is 5.65 mV, against 5.59 mV from the track-and-hold bench at typ (run 14). With the earlier take of one 5 ns window from the preset, the hold edge caught the follower's overshoot 4.4 mV above code 0's settled level (run 11 and design notes, Code 0 held on the follower's overshoot).

The held level follows the live level by a fraction of its change, 0.15 at typ, and gives the change back when the live level returns (run 17). The tail of the comparator's first stage follows the common level of its two inputs, and the gate capacitance of the held-side input device couples the hold node to that tail. In the plot the held level therefore falls by 5.9 mV while the live level falls by 38.6 mV from code 1 to code 15. The held level keeps the designed step above every level below the one that it holds, so a lower code is never taken. A higher code is taken only when it beats the held code by (step + offset) / (1 - 0.15), which is 1.18 times the step and offset alone. With the largest step as built (6.05 mV, at fast_hot with the hold edge moved, runs 14 and 16; the 30 mismatch samples at typ lie between 5.44 and 5.76 mV) and a 3 mV offset, that threshold is 10.6 mV, or 0.18 dB at 60 mV/dB, inside the 0.3 dB that the trim rows with the comparator offset allow. The droop at a steady live level is 0.019 mV over the fifteen slots of a search (run 17).

Trim logic
----------

trim_fsm (rtl/trim_fsm.sv) captures trim_start with no clock, gates clk with the kit's integrated clock gate from the start until the search is done, and synchronises the start with two flops on the gated clock. It steps the code every second rising edge, registers the comparator's decision at the falling edge in the middle of each slot, and multiplexes the found code or fuse_code onto the bank. Reset clears every flop asynchronously and returns the bank to fuse_code.

The logic goes through the kit's stock OpenROAD flow with one script (flow/run_flow.py, configuration in flow/trim_fsm, `make flow`). The flow repairs timing at the slow and fast Liberty corners with a 0.1 ns margin. The script then reads the routed design one corner at a time with the flow's parasitics and a 5% derate on cells and nets. clk is constrained at 100 MHz, reset and trim_start are asynchronous, and the clock gate's enable and the falling-edge flops are timed on clk through the gate.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - trim_fsm after the flow
     - slow Liberty (1.08 V, 125 C)
     - fast Liberty (1.32 V, -40 C)
   * - Worst setup slack, 5% derate (ns)
     - 1.798
     - 2.385
   * - Worst hold slack, 5% derate (ns)
     - 0.423
     - 0.147
   * - Routing violations (detailed-route DRC and antenna)
     - 0
     - 0
   * - Cells without fill, core area
     - 129, 4257 um2
     -

The logic is checked by a self-checking testbench around the real-number model (tests/logic/trim_fsm_tb.sv, run by flow/logic_sim.py) in Verilator on the RTL and in Icarus on the RTL and the synthesised netlist. The model gives the detector level of each code, the hold step and the comparator offset. For every case the bench checks that the found code is the one that the ratchet gives and that its level lies within the hold step less the offset of the best level. The cases are the network at nominal and with L4 detuned until the best code is in the middle or at code 15, and level tables with the peak at code 0, at code 15, flat, two peaks 2 mV apart and a falling staircase, each with no offset and with plus and minus 3 mV. The bench also checks the slot timing, including code 0's take, which must be high when code 0 reaches the bank and last 25 ns while every later take lasts 5 ns, the fuse path with no clock, a start at 20 phases of the clock, a second start and a start in Rx mode (both ignored), and reset in the middle of a search and after it. It makes 329 checks with no failure, and a separate reset test in Icarus finds no unknown output after reset and no wrong output after power-up from random flop states (run 9). A copy whose search ends before code 15 fails 21 checks, and a copy with the comparison inverted fails 183.

The figures come from `signoff sim flow`, 2026-12-24, with code 0's take of three windows (run 10). Setup is limited by cmp into the code register, which has half a period less a 2 ns input budget. mode must be settled before trim_start rises, because it is sampled at that edge with no timing check. At the clock edge that ends the search, count, active and done change together, so the bank code can pass through code 0 or fuse_code for about a gate delay before it carries the found code; this was read from the RTL and not simulated.

Real-number model
-----------------

model/pohtrimswitch_model.sv models the macro without its logic in real-number SystemVerilog, with its equations in model/pohtrimswitch_model_pkg.sv. pohtrimswitch_switch computes the network at 60 GHz for the present mode and code: Tx and Rx insertion loss, ANT return loss and the tone amplitude at the ANT node. Every element is a series R, L and C near 60 GHz, chained as ABCD matrices in the order of the circuit. Each DC block is a T of its plate arm, its substrate network and its feed. M3, M4 and the L5 return are shunt branches at their islands, each with its bypass. The txn and rxn trunks of the drawn core are each a series R and L, placed between the TX or RX pin and its port outside the DC block, as the front end places them, in both modes. The bank is code units on and the rest off, and the inductors have their Q and substrate capacitance and the tolerances ltol and l4tol. ltol also scales the trunk inductance, as in the front end, while wtol, which scales the wiring for the crossings, is not modelled. pohtrimswitch_trim holds the detector's transfer from the ANT amplitude to its output, the track-and-hold with its designed step and the comparator with its offset vos (set_offset). pohtrimswitch_model wraps both with the pins of afe beside sacomp.

The values come from block runs. The model bench (benches/model.py) simulates swcore and trimbank as extracted, a DC block, envdet and ind_q15 at the corner it runs at, fits each element, and takes the lumped inductors from the front end's `.param` lines and the trunk estimates from the file that swcore's layout writes beside its GDS (build/gds/swcore_wiring.sp), which the netlists include too. It then writes a corner package, runs the model in Icarus and compares it with the transistor S-parameter sweep of all 16 codes. model/pohtrimswitch_typ.sv holds the typical values (`make model-typ`), which you compile ahead of the model:

    iverilog -g2012 model/pohtrimswitch_model_pkg.sv model/pohtrimswitch_typ.sv model/pohtrimswitch_model.sv your_bench.sv

.. figure:: plots/model_agreement.png

   Tx loss at 60 GHz of every code from the model and the transistors, at the four corners (drawn by benches/plot_model.py from `signoff sim model`, every corner, 2026-12-24, with the trunk wiring in the front end and the model).

With the trunk wiring in both, the model agrees with the extracted core within 0.0063 to 0.0090 dB over the corners, against the specification's 0.4 dB. The detector fit is within 0.04 to 0.18 mV over the corners (signoff sim model, every corner, 2026-12-24), over 0.20 to 0.30 V at antn, which 0 dBm at TX gives across the codes. The model does not cover isolation, compression, noise, settling beyond a fixed 8 ns delay of the detector, or frequencies far from 60 GHz.

Layout
------

Every analog block is drawn by a short klayout.db script with the kit's PCells and hand-placed wires (layout/BLOCK.py, `make layout`). The scripts share one transformable drawing frame and one via helper (layout/kit.py). Each block passes the kit's KLayout DRC with no error, matches its schematic in LVS, is extracted with capacitance only and meets one row of its own in its configuration (signoff/BLOCK.toml). The macro's sign-off simulates every block as extracted, and the kit's buffer and gate cells in the front end and the strobe (sg13g2_buf_1, sg13g2_inv_1 and sg13g2_and2_1) with the kit's own layouts. ind_q15 is the specification's lumped inductor, a model that the configuration includes, and is not drawn.

.. figure:: plots/swcore_layout.png

   swcore, 297.4 um by 83.9 um (drawn by layout/plot_layout.py with `make layout-plots`).

The RF path runs on TopMetal2, 4 um wide, which carries 64 mA at the kit's current density against 25 mA peak at 12 dBm. The plate feeds and the join of CBR and CANT are on TopMetal1. The ANT column holds CANT above CBR, the TX column CTX above the txn trunk with M3 to its right, and the RX column CRX above the rxn trunk with the two M4 units mirrored about it. Each source bypass sits beside its device and has its own Metal1 to Metal5 strap to vss. The pins tx, ant and rx leave at the top edge, and g3, b3, g4, b4 and vss at the bottom edge. The pins where the lumped inductors, the trim bank and the detector join sit at their devices, inside the core on the top metals, so that no trunk runs between a pin and the first device: txn on M3's drain tap, rxn on the drain taps of M4, brn on CBR's plate feed, l5n on CRET's plate feed, and antn on the TopMetal1 join of CBR and CANT.

.. figure:: plots/trimbank_layout.png

   trimbank, 84.3 um by 38.4 um (drawn by layout/plot_layout.py with `make layout-plots`).

The bank is one row of 15 units with a capacitor-and-switch dummy at each end. The binary groups are placed in the order 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3, centred on the antn feed, so that a linear gradient cancels in every bit. The antn bus runs on the top metals over the capacitor plates, and the control lines k0 to k3 and n0 to n3 run below the row on the lower metals.

.. figure:: plots/gatedrv_layout.png

   gatedrv, 84.1 um by 27.8 um (drawn by layout/plot_layout.py with `make layout-plots`).

The gate driver holds two inverter rows on their own wells, one on vdd and one on the vmid rail, with the mid-rail divider above them and its 20 um capacitor at the right. The four k drivers stand side by side at one pitch, so every bank bit has the same horizontal wiring, and the four n drivers are identical cells. The nets between columns run on Metal3 tracks below the rows.

.. figure:: plots/envdet_layout.png

   envdet, 68.1 um by 96.2 um (drawn by layout/plot_layout.py with `make layout-plots`).

The coupling capacitor sits at the left edge, where antn arrives on TopMetal1. The square-law device sits directly under the capacitor's via stack with its own substrate tap, and its bias resistor joins the stack by about 5 um of Metal2, so gdet carries 1.84 fF of wiring and no routing track. The follower (eight fingers of 12 um) and the sink stand in one nMOS row, the mirror and header in one pMOS row, and the reference and load resistors stand upright at the right.

.. figure:: plots/trackhold_layout.png

   trackhold, 90.0 um by 43.9 um (drawn by layout/plot_layout.py with `make layout-plots`).

The track-and-hold is one device row under a channel of Metal3 tracks. The hold capacitor and its twin on the live input stand side by side in one orientation, centred on the switch pair. The input dummies lie on the twin's side and the hold dummies are drawn as their mirror image about the switch centre. Each dummy finger is as wide as a switch finger, with half the switch's finger count.

.. figure:: plots/sacomp_layout.png

   sacomp, 52.9 um by 155.7 um (drawn by layout/plot_layout.py with `make layout-plots`).

The comparator has six device rows about one vertical axis, with three channels of Metal3 tracks between them. The first-stage pair is one Activ in the order AABBBBAA, four fingers of 20 um a side, with a dummy at each end, and its load resistors are split into two segments each and interleaved ABBA between end dummies. Every device of the latch and the SR latch has its twin at the mirrored place. Twin nets (qn and qp, pap and pan, dp and dn, xpb and xnb) share one track each, xp and xn run between vss shields, and the clock runs away from the latch nodes, so that the drawn block's own offset is -0.07 mV (signoff sim comparator, typ, no mismatch, 2026-12-25).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Drawn block figure
     - typ
     - slow_cold
     - fast_hot
     - Schematic, typ
   * - M3 off capacitance at txn, 60 GHz (fF)
     - 83.5
     - 84.8
     - 82.0
     - 47.4
   * - Bank capacitance at code 0 (fF)
     - 66.2
     - 70.2
     - 62.0
     - 52.6
   * - Bank capacitance at code 15 (fF)
     - 88.8
     - 95.3
     - 81.8
     - 75.2
   * - Bank step per LSB (fF)
     - 1.51
     - 1.68
     - 1.32
     - 1.51
   * - Worst bit weight against 1, 2, 4, 8 (%)
     - 3.8
     - 3.5
     - 4.2
     -

Each block's configuration holds one row on the extracted block alone, at typ and the two extreme corners (run 21).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Block row
     - Limit
     - typ
     - slow_cold
     - fast_hot
   * - gatedrv, mid rail over vdd, Tx mode, code 0
     - 0.45 to 0.55
     - 0.500
     - 0.500
     - 0.500
   * - envdet, slope from -1 to +1 dBm, 60 GHz at antn through 25 ohm (mV/dB)
     - at least 40
     - 72.1
     - 78.7
     - 61.4
   * - trackhold, designed hold step 10 ns after the hold edge (mV)
     - 3 to 9
     - 6.96
     - 8.12
     - 6.88
   * - sacomp, strobe edge to out at 1 mV (ns)
     - at most 4.0
     - 2.55
     - 3.33
     - 2.27

The drawn areas are 2338 um2 (gatedrv), 6553 um2 (envdet), 3954 um2 (trackhold) and 8230 um2 (sacomp).

The drawn figures come from signoff run of the two analog configurations on 2026-12-23, and the schematic figures from `signoff sim` of the same benches with --schematic at typ. The drawn wiring adds 209 fF to swcore and 214 fF to trimbank over all their nets.

Inductors and wiring
--------------------

Each lumped inductor is specified as the value between two of the core's pins, and its leads count in that value. Draw them so that the inductance from pin to pin, leads included, is the value below, with a Q of 15 at 60 GHz.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Inductor
     - Between pins
     - Value
   * - L3
     - txn and brn
     - 133 pH
   * - L4
     - antn and rxn
     - 126 pH
   * - L5
     - rxn and l5n
     - 100 pH

Two drawn RF segments inside the core are longer than about 5 um: the trunks from the drain taps of M3 and M4 up to the feeds of CTX and CRX. Magic extracts their capacitance but not their inductance or resistance, so layout/swcore.py writes an estimate of each into build/gds/swcore_wiring.sp beside the GDS, and the front end (afe) places it at the tx or rx pin, where a series element commutes with the DC block. Every deck that holds the drawn core takes them through afe. The inductance is the partial self-inductance of a rectangular bar (Grover), and the resistance carries the current in one skin depth at 60 GHz, with the thickness and sheet resistance of the kit's layer stack.

.. list-table::
   :header-rows: 1
   :widths: 20 40 20 20

   * - Estimate, at pin
     - Segment
     - L (pH)
     - R (ohm)
   * - tx
     - txn trunk, M3 drain tap to CTX feed, TopMetal2, 19.7 um by 4 um
     - 9.08
     - 0.139
   * - rx
     - rxn trunk, M4 drain taps to CRX feed, TopMetal2, 19.7 um by 4 um
     - 9.08
     - 0.139

The other segments are short and carry no estimate: the feeds from CTX, CANT and CRX up to the tx, ant and rx pins (1.0 um each) and the TopMetal1 join of CBR and CANT (5.2 um long and 20 um wide). The finger combs of the switch devices and the ground straps from the bypasses to vss are not estimated, and the straps are taken as ideal ground at the vss pin. In the drawing each trunk joins its DC block at the block's plate feed, so the block's substrate network sits between the trunk and the port, which the placement at the pin leaves out. The estimates scale with the inductor tolerance (ltol), and the crossings run them at half and one and a half times their value. At those six crossings every RF row is met: the least ANT return loss is 13.30 dB (Rx mode, fast_hot_wire_high), the largest Tx loss 2.20 dB (slow_hot_wire_half) and the least isolation 22.71 dB (slow_hot_wire_high), with the best code 0 throughout (Crossings of the ranges, make crossings, 2026-12-24).

Results
-------

The table gives every figure at the four corners of the specification: typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C) and fast_hot (ff, 1.32 V, 85 C), with wcs passives at the slow corners and bcs at the fast one. The Source column says what was simulated. Extracted means that every analog block of the run is simulated from its drawn layout, extracted with capacitance only, beside the kit's own layouts of its buffer and gate cells and the lumped inductor model. Schematic means that no drawn block is in the run. The model row compares the real-number model with the extracted blocks. RF figures are the worst over the choosable codes, every code within 0.3 dB of the lowest Tx loss. Blank cells were not run. The comparator offset and the hold step under mismatch are sampled at typ only. The trim search runs with the comparator offset at both signs at every corner, and with no offset and in the detuned cases at typ. The logic and flow rows hold at no process corner. The runs are numbered after the table.

.. figure:: plots/sparam_codes.png

   Tx loss at 60 GHz and least ANT return loss over 58 to 64 GHz in Tx mode against the bank code, with the detector off, at the four corners on the drawn core (drawn by benches/plot_sparam.py with `make plots`; the run is named in the picture).

.. list-table::
   :header-rows: 1
   :widths: 30 12 9 9 9 9 12 10

   * - Figure
     - Limit
     - typ
     - slow_cold
     - slow_hot
     - fast_hot
     - Source
     - Bench (run)
   * - Tx insertion loss at 60 GHz (dB)
     - at most 4.0
     - 2.06
     - 2.09
     - 2.16
     - 2.11
     - extracted
     - sparam (21)
   * - Tx insertion loss, schematic core (dB)
     -
     - 1.65
     - 1.76
     - 1.83
     - 1.63
     - schematic
     - sparam (2)
   * - Rx insertion loss at 60 GHz (dB)
     - at most 3.5
     - 2.41
     - 2.42
     - 2.51
     - 2.50
     - extracted
     - sparam (21)
   * - Rx insertion loss, schematic core (dB)
     -
     - 2.41
     - 2.52
     - 2.55
     - 2.39
     - schematic
     - sparam (2)
   * - Tx-mode isolation, 57 to 66 GHz (dB)
     - at least 18
     - 24.9
     - 24.2
     - 22.7
     - 24.4
     - extracted
     - sparam (21)
   * - Tx-mode isolation, schematic core (dB)
     -
     - 24.6
     - 23.9
     - 22.4
     - 24.1
     - schematic
     - sparam (2)
   * - ANT return loss in Tx mode, 58 to 64 GHz (dB)
     - at least 10
     - 13.9
     - 13.3
     - 14.3
     - 14.6
     - extracted
     - sparam (21)
   * - ANT return loss in Tx mode, schematic core (dB)
     -
     - 13.1
     - 13.9
     - 13.8
     - 12.2
     - schematic
     - sparam (2)
   * - ANT return loss in Rx mode, 58 to 64 GHz (dB)
     - at least 10
     - 14.0
     - 14.0
     - 14.8
     - 13.5
     - extracted
     - sparam (21)
   * - ANT return loss in Rx mode, schematic core (dB)
     -
     - 14.2
     - 12.9
     - 14.6
     - 17.1
     - schematic
     - sparam (2)
   * - Code of lowest Tx loss, detector off
     - 2 to 13
     - 0
     - 0
     - 0
     - 0
     - extracted
     - sparam (21)
   * - Input power at which a switch device first reaches 1.5 V (dBm)
     - at least 6
     - 12.5
     - 12.4
     - 12.4
     - 12.4
     - extracted
     - p1db (21)
   * - Input 1 dB compression, Tx mode (dBm)
     -
     - 22.4
     - 21.6
     - 21.9
     - 23.3
     - extracted
     - p1db (21)
   * - Detector slope at 0 dBm into TX (mV/dB)
     - at least 15
     - 72.3
     - 78.4
     - 63.7
     - 61.4
     - extracted
     - detector (21)
   * - Detector level at 0 dBm (mV)
     -
     - 358
     - 160
     - 219
     - 568
     - extracted
     - detector (21)
   * - Detector error at code 0's hold edge after the fuse code (mV)
     - within 0.3
     - 0.303 (missed)
     - 0.163
     - 0.284
     - 0.253
     - extracted
     - det_settle (21)
   * - Worst detector error where the search reads it, code 0 and the carries 3 to 4 and 7 to 8 (mV)
     - at most 0.3
     - 0.303 (missed)
     - 0.517 (missed)
     - 0.284
     - 0.253
     - extracted
     - det_settle (21)
   * - Hold step one slot after code 0 is taken, hold edge moved by plus and minus 300 ps (mV)
     -
     - 5.58 to 5.61
     - 5.08 to 5.10
     - 5.28 to 5.29
     - 6.04 to 6.05
     - schematic
     - thold_edge (14)
   * - Held level at code 0's hold edge against the settled live level, take from 330 mV below (mV)
     - within 0.3
     - 0.011
     - 0.012
     - -0.172
     - -0.002
     - extracted
     - thold_step (21)
   * - Held level droop over the fifteen slots of a search (mV)
     -
     - 0.019
     -
     -
     -
     - schematic
     - thold_droop (17)
   * - Held level change for each volt of live level change
     -
     - 0.15
     -
     -
     -
     - schematic
     - thold_droop (17)
   * - Hold step under mismatch, 30 samples (mV)
     - at least 3
     - 5.16 to 5.47
     -
     -
     -
     - extracted
     - thold_mismatch (21)
   * - Comparator offset, 3-sigma bounds of 30 samples (mV)
     - within plus and minus 3
     - -1.97 to 1.85
     -
     -
     -
     - extracted
     - comparator (21)
   * - Trim circuitry current outside trim at 85 C, 12 dBm at TX, clock running (uA)
     - at most 10
     - 1.47
     - 1.61
     - 1.61
     - 2.79
     - extracted
     - standby (21)
   * - Trim-mode supply current (mA)
     - at most 1.0
     - 0.360
     -
     -
     -
     - extracted
     - trimcur (21)
   * - Searched code above the best code, no offset (dB)
     - at most 0.3
     - 0
     -
     -
     -
     - extracted
     - trim (21)
   * - Searched code above the best code, offset of -3 and +3 mV (dB)
     - at most 0.3
     - 0 and 0
     - 0 and 0
     - 0 and 0
     - 0 and 0
     - extracted
     - trim (21)
   * - Searched code above the best code, L4 at 0.47 of its value (dB)
     - at most 0.15
     - 0.082
     -
     -
     -
     - extracted
     - trim (21)
   * - Code 0 above the best code, L4 at 0.47 of its value (dB)
     - at least 0.2
     - 0.221
     -
     -
     -
     - extracted
     - trim (21)
   * - Searched code above the best code, L4 at 0.47, offset of -3 and +3 mV (dB)
     - at most 0.15
     - 0.020 and 0.020
     - 0.010 and 0.123
     - 0.028 and 0.028
     - 0.030 and 0.022
     - extracted
     - trim (21)
   * - Tx loss at the mid code 8 before trim (dB)
     -
     - 2.04
     - 2.19
     - 2.32
     - 1.99
     - extracted
     - trim (21)
   * - Searched code (best code with the detector on)
     -
     - 0 (0)
     -
     -
     -
     - extracted
     - trim (21)
   * - Model Tx loss against the transistors, worst of 16 codes (dB)
     - at most 0.4
     - 0.0064
     - 0.0084
     - 0.0091
     - 0.0090
     - model and extracted
     - model (21)
   * - Failed checks of the logic bench around the model
     - 0
     - 0
     -
     -
     -
     - RTL and synthesised netlist
     - logic (9)
   * - Unknown outputs after reset, power-up failures
     - 0 and 0
     - 0 and 0
     -
     -
     -
     - RTL and synthesised netlist
     - logic (9)
   * - Routing violations of trim_fsm
     - 0
     - 0
     -
     -
     -
     - routed netlist
     - flow (10)
   * - Worst setup slack of trim_fsm, 5% derate (ns)
     - at least 0
     - 1.798 (slow Liberty), 2.385 (fast)
     -
     -
     -
     - routed netlist
     - flow (10)
   * - Worst hold slack of trim_fsm, 5% derate (ns)
     - at least 0
     - 0.423 (slow Liberty), 0.147 (fast)
     -
     -
     -
     - routed netlist
     - flow (10)

Runs:

1. `signoff sim signoff/pohtrimswitch.toml BENCH` at the four corners for sparam, p1db, detector, standby and trimcur, on the drawn blocks, 2026-12-23. The p1db bench was run again on 2026-12-24 for the datasheet's plots and gave the same figures within 0.01 dB, and the detector_transfer bench of that day gives slopes within 0.2 mV/dB of the detector bench.
2. The same sparam runs with --schematic, 2026-12-23.
3. The whole `signoff run` of 2026-12-23 before the blocks were drawn. The comparator and hold-step benches hold no drawn block.
4. `signoff sim signoff/pohtrimswitch.toml trim --corner typ` on the drawn blocks, 2026-12-23.
5. The CI run on a clean clone on 2026-12-23, on the drawn blocks.
6. `signoff sim signoff/pohtrimswitch.toml thold_edge`, 2026-12-23.
7. `signoff sim signoff/pohtrimswitch.toml trim --corner typ --at vos=0 --at l4tol=0.47`, 2026-12-24.
8. `signoff sim signoff/pohtrimswitch.toml model` at the four corners, 2026-12-24.
9. `signoff sim signoff/pohtrimswitch.toml logic`, 2026-12-24, with code 0's take of three windows.
10. `signoff sim signoff/pohtrimswitch.toml flow`, 2026-12-24, with code 0's take of three windows.
11. `signoff sim signoff/pohtrimswitch.toml trim --corner typ` on the drawn blocks, 2026-12-24, with the live and held levels read every 0.5 ns from 40 to 72 ns on a copy of its typ run deck that stops at 72 ns (plain ngspice).
12. `signoff sim signoff/pohtrimswitch.toml thold_droop --corner typ`, 2026-12-24, before the step capacitor was enlarged.
13. `signoff sim signoff/pohtrimswitch.toml trim --corner typ --at vos=0 --at l4tol=1` on the drawn blocks, with code 0's take of three windows and the step capacitor of 1.9 um, 2026-12-24.
14. `signoff sim signoff/pohtrimswitch.toml thold_edge` at the four corners, 2026-12-24.
15. `signoff sim signoff/pohtrimswitch.toml thold_step` at the four corners, 2026-12-24.
16. `signoff sim signoff/pohtrimswitch.toml thold_mismatch --corner typ --samples 30`, 2026-12-24.
17. `signoff sim signoff/pohtrimswitch.toml thold_droop --corner typ`, 2026-12-24, with the step capacitor of 1.9 um.
18. `signoff sim signoff/pohtrimswitch.toml det_settle` at the four corners, 2026-12-24, with take as in the search and code 0 read at its hold edge.
19. The CI run on a clean clone of commit 44a20f1, 2026-12-24 (`.ci/run`, 70 minutes on eight cores with other runs alongside): every row of the macro's sign-off at the corners that its configuration names.
20. The CI run on a clean clone of commit e0e4b92, 2026-12-24 (`.ci/run`, 27.5 minutes on eight cores, 11,645 CPU seconds in the macro's sign-off): every row of the macro's sign-off at the corners that its configuration names, with the trim run at 1.75 ps steps and the block benches cut for cost (Simulation cost).
21. The CI run on a clean clone of commit b9d65cc, 2026-12-25 (`.ci/run`, 37 minutes on eight cores, 15,813 CPU seconds in the macro's sign-off): every row of the macro's sign-off, with every analog block simulated from its drawn layout.

.. figure:: plots/p1db.png

   Tx gain against available power at TX, and the peak voltage between two terminals of M3, M4 and a bank switch, at the worst choosable code and the four corners (drawn by benches/plot_p1db.py from `signoff sim p1db`, every corner, 2026-12-24).

.. figure:: plots/detector_transfer.png

   Detector output and slope against available power at TX in Tx mode, at the four corners (drawn by benches/plot_detector.py from `signoff sim detector_transfer`, every corner, 2026-12-24).

On the drawn core the Tx loss rises with the bank code at every corner, by 0.5 dB from code 0 to code 15 at typ, so code 0 is the lowest-loss code and the search keeps it. Each on unit adds more loss than the match that it restores (design notes, Best code on the drawn core). With L4 at 0.47 of its value the lowest loss moves to code 15, code 0 lies 0.230 dB above it, and the search ends at code 8, 0.079 dB above the best (run 19). It stopped at code 13, 0.024 dB above the best, when the hold step of the whole circuit was about 2.9 mV (run 7); with the step of 5.6 mV that the search now holds, a code must beat the held one by more, so on the flat top of this case the search stops earlier, still within the 0.15 dB of trim_resolution. The loss after trim_done, with the detector off, is printed apart (il_trimmed_db, 1.81 dB at typ with nominal inductors, run 19) and is not used for the gap.

What the trim can correct
-------------------------

The bank removes the reactive part of a mismatch at the ANT node and nothing else. Each of its on units is a 17 um switch whose on-resistance and off capacitance give a time constant of about 0.25 ps, so every unit that is switched on adds some loss of its own. For a unit sized for the least loss per femtofarad, the capacitance of lowest Tx loss lies about 8 Ron Coff / Z0, some 40 fF, below the capacitance of best match, whatever the step. The bank's span of about 22 fF is set by ANT return loss over the codes that the trim can choose, so with nominal passives the lowest Tx loss lies at code 0 at every corner, and the trim keeps code 0 unless the node comes out more than about 40 fF low in capacitance, or its inductance comes out well short. The loss of the ANT resonator itself, the current V / (omega L4) through the series resistance of L4 and the on-resistance of M4, does not depend on the bank, so a detuned L4 raises the Tx loss of every code, and the bank recovers only the match.

The table gives the spread over all 16 codes with the detector off, at nominal passives and with L4 at 0.65 and 0.47 of its value. Return loss is the least over 58 to 64 GHz. With L4 at 0.65 the lowest-loss code moves into the bank at typ and fast_hot, but at typ all 16 codes lie within 0.05 dB of each other while the Tx loss has grown by 0.5 to 1 dB. With L4 at 0.47 code 15 is the best at three corners and code 11 at slow_hot, code 0 lies 0.08 to 0.29 dB above the best, and no code restores the ANT match. You should therefore treat the trim as a safeguard against an ANT node that comes out far too low in capacitance or inductance, not as a way to recover loss.

.. list-table::
   :header-rows: 1
   :widths: 14 14 20 12 20 20

   * - L4
     - Corner
     - Tx loss over the 16 codes (dB)
     - Lowest-loss code
     - ANT return loss, Tx mode (dB)
     - ANT return loss, Rx mode (dB)
   * - nominal
     - typ
     - 1.79 to 2.25
     - 0
     - 11.8 to 18.6
     - 11.8 to 18.1
   * - nominal
     - slow_cold
     - 1.81 to 2.48
     - 0
     - 10.2 to 17.1
     - 10.4 to 18.0
   * - nominal
     - slow_hot
     - 1.90 to 2.64
     - 0
     - 10.7 to 17.3
     - 11.0 to 17.5
   * - nominal
     - fast_hot
     - 1.83 to 2.14
     - 0
     - 14.4 to 18.7
     - 13.3 to 17.7
   * - L4 at 0.65
     - typ
     - 2.74 to 2.78
     - 6
     - 9.0 to 12.8
     - 7.0 to 8.3
   * - L4 at 0.65
     - slow_cold
     - 2.76 to 2.92
     - 1
     - 9.6 to 14.0
     - 6.7 to 8.1
   * - L4 at 0.65
     - slow_hot
     - 2.92 to 3.17
     - 0
     - 9.6 to 13.3
     - 6.7 to 7.9
   * - L4 at 0.65
     - fast_hot
     - 2.81 to 2.88
     - 11
     - 8.4 to 11.4
     - 7.4 to 8.4
   * - L4 at 0.47
     - typ
     - 3.93 to 4.21
     - 15
     - 5.7 to 7.7
     - 4.7 to 5.4
   * - L4 at 0.47
     - slow_cold
     - 4.00 to 4.19
     - 15
     - 6.1 to 8.3
     - 4.5 to 5.2
   * - L4 at 0.47
     - slow_hot
     - 4.31 to 4.39
     - 11
     - 6.2 to 8.2
     - 4.5 to 5.2
   * - L4 at 0.47
     - fast_hot
     - 4.06 to 4.35
     - 15
     - 5.5 to 7.0
     - 4.9 to 5.5

The figures come from signoff sim sparam at every corner, with nominal passives and with --at l4tol=0.65 and 0.47, 2026-12-24.

Limits of use
-------------

Every switch device stays within the kit's 1.5 V rating between any two terminals up to an available input power of 12.4 dBm at TX in Tx mode, the lowest over the four corners (fast_hot), at the worst choosable code (run 1 and the p1db plot). At 6 dBm and typ the off M3 sees 0.69 V peak from drain to source and 0.99 V peak from gate to drain, and the on M4 sees its static 1.21 V from gate to drain. The p1db bench reads the last 8 of 40 cycles from the operating point; held at 12 dBm for 120 ns at fast_hot, the worst device voltage rises 6 mV more, which puts the stress limit about 0.04 dB lower (design notes, Power sweep held to a steady state). The P1dB row is rated at that stress limit, since the switch compresses only near 22 dBm. Do not operate the macro above 12 dBm of input power. At 12 dBm, with trim off, the disabled detector draws 0.07 uA and no detector device sees more than 1.35 V.

Drive the trim tone at 0 dBm within plus and minus 3 dB. The detector slope stays above 15 mV/dB from -3 to +4 dBm at every corner, and at slow_cold it falls to 2.6 mV/dB at -5 dBm (detector_transfer plot).

Simulation cost
---------------

CI must finish within two hours on a machine with two cores, so the macro's sign-off has a budget of 12,000 CPU seconds summed over all of its simulator runs. Every deck ends by printing `cpu_s`, the user and system time of its ngspice process (benches/cpu_seconds.sh), and every command bench prints the time of the simulators that it ran. After the seven sign-off runs, CI prints each run's figure, each bench's sum and the total, with the transistor count of each trim run (benches/cpu_report.py). A run that left no figure fails CI. The total is a figure to read and gates nothing.

.. list-table:: CPU seconds of the macro's sign-off
   :header-rows: 1

   * - Bench
     - Runs
     - Before
     - After
     - Drawn trim path
   * - trim
     - 18
     - 17,900 to 20,700 (997 to 1149 a run)
     - 7280 (396 to 419 a run)
     - 9949 (533 to 582 a run)
   * - thold_mismatch
     - 30
     - 2867
     - 1573
     - 2198
   * - det_settle
     - 4
     - 3243
     - 433
     - 577
   * - detector
     - 4
     - 1778
     - 194
     - 229
   * - standby
     - 4
     - 1091
     - 243
     - 319
   * - thold_step
     - 4
     - 823
     - 867
     - 1253
   * - comparator
     - 30
     - 533
     - 96
     - 134
   * - p1db
     - 4
     - 469
     - 419
     - 514
   * - trimcur
     - 1
     - 447
     - 196
     - 189
   * - model
     - 4
     - 283
     - 86
     - 130
   * - flow, logic and sparam
     - 6
     - 162
     - 107
     - 112
   * - planted faults
     - 9
     - not measured
     - 150
     - 210
   * - all
     -
     - 29,600 to 32,400, without the faults
     - 11,645
     - 15,813

The Before column comes from `signoff sim signoff/pohtrimswitch.toml` of every bench that a row uses, at the rows' corners and samples, on commit 5eb24bd, which adds only the CPU figures to the head of 2026-12-24, run three at a time on a shared machine. Its trim figures are the deck's analysis time in the CI run on a clean clone of commit 44a20f1 (run 19), with the same circuit. The After column comes from run 20 (the CI run on a clean clone of commit e0e4b92, 27.5 minutes on eight cores).

The trim run held 191 PSP transistors and took 3.0 Newton iterations at each of its 361,500 time points. It now holds 155, which CI prints beside each trim run's CPU seconds. A profile of a 10 ns copy of the typ deck under perf put 55 percent of the time in the PSP model's code and 16 percent in the maths library that it calls, 2 percent in the resistor model and 19 percent in ngspice itself. Looser Newton tolerances (reltol 2e-3, or vntol 10 uV with abstol 1 nA) left 3.0 iterations a point, so the cost follows time points times transistors. Two changes cut the run at typ from 938 CPU seconds (the deck's analysis time, `signoff sim` of the trim at typ with no offset before the change, 2026-12-24) to 409.5 (run 20):

- The tone is pre-warped. Trapezoidal steps of a fixed length h show the network a tone at f as one at tan(pi f h)/(pi h), so a source at atan(pi f' h)/(pi h) shows it f' at any step. The deck runs at 1.75 ps, and the network sees 60.72 GHz as it did at the former 1 ps step. Alone this took a test run at typ from 820 to 461 CPU seconds.
- The bench's buffers on the trim_done and code pins are gone, because they load nothing that the search reads, and the front end's four code buffers are gone, because the gate driver's first inverters do the same. That removed 36 of the 191 transistors. The first took 11 percent off a 40 ns copy of the deck and the second 12 percent off a whole run at 2 ps, and neither moved any code's loss by more than 0.0004 dB.

Together they moved no code's loss at typ by more than 0.0041 dB against the run before the change, with the same best and searched codes (run 20 against the run named above). The detuned case's guard moved from 0.2295 to 0.2279 dB (`signoff sim signoff/pohtrimswitch.toml trim --corner typ --at l4tol=0.47`, 2026-12-24) and is 0.228 dB in run 20.

Steps of 2 ps did not hold in the trim run. They tilted the losses by up to 0.024 dB at code 15, because the pre-warp holds only for the linear network and the detector's harmonics then fall elsewhere. Steps of 2.5 and 3 ps moved the ANT level of a 40 ns copy by 0.12 to 0.18 dB, and the step control split their steps, so they saved nothing. The pre-warp keeps the 1.2 percent frequency error of the former step. Against a 0.25 ps copy, which shows 60.04 GHz, the former deck reads the fused code 0.040 dB and code 0 0.015 dB low, and a 2 ps copy pre-warped to exactly 60 GHz lies within 0.007 dB of it. The trim rows compare codes within one run, so this shared error does not enter them, and it was kept so that no code's loss moves (design notes, Trim run at a longer step).

The block benches:

- det_settle and detector run trapezoidal steps of 2 ps with the tone pre-warped to what the trim run shows, in place of gear steps that the step control split to about 0.4 ps. The detector bench steps its three powers in one transient. At typ the detector's slope moved by 0.3 percent. Trapezoidal steps of 0.5, 1 and 2 ps agree within about 0.01 mV on every det_settle figure, while gear moved the slow_cold carry error from 0.586 to 0.517 mV when its step limit fell from 1 to 0.5 ps, so the old figure was an integration error. detector_ringing is now 0.45 mV at slow_cold and stays unmet (signoff/pending).
- thold_mismatch runs 1 ps steps with its tone pre-warped to what 0.5 ps steps showed, which moved the hold step of three samples by 0.021 to 0.024 mV. Plain 1 ps steps had moved one by 0.069 mV.
- The comparator bench starts its offset search at the preamplifier's zero and at the previous offset, widens and then halves its bracket on the same 48.8 uV grid, and runs 20 ps steps. Every one of the 30 offsets is unchanged.
- standby and trimcur average over whole periods of the comparator pattern, with windows that end on clock edges, and save only the supply currents. standby reads the logic idle after reset and idle in the state that a search leaves, set with `.ic` on the flip-flops, in place of running a whole search; trimcur still runs one whole search on transistors. trimcur's front end runs at 2 ps, which moved its supply current by 1.2 percent.
- The model's detector runs take 1 ps steps with the tone pre-warped to what 0.25 ps steps showed, which moved each detector level by at most 0.3 mV.

Three cuts in the block benches did not hold. In thold_step, 1 ps steps moved the first-take error by 0.03 mV, a tenth of its limit, and its other errors by 10 to 15 percent. A 0.25 ps copy at typ gave acquisition errors of 0.1255, -0.0162 and -0.0200 mV, against 0.1274, -0.0135 and -0.0174 at 0.5 ps and 0.128, -0.0115 and -0.0155 at 1 ps, so the bench keeps 0.5 ps. In p1db, gear's truncation error sets the steps at high power, and a step limit of 0.5 ps in place of 0.25 ps saved nothing. Shorter windows in thold_mismatch and det_settle moved their figures, because the detector is still settling where they would start.

History of the trim run. The first extracted trim run took 1617.7 CPU seconds at typ. The run at typ on the first-cut netlists took 1533.7 CPU seconds before and 866.6 after keeping the truncation tolerance at its default (`set xtrtol=7`), because ngspice lowers trtol to 1 whenever XSPICE devices are present and then splits the steps and rejects about a quarter of all points. The logic's clock, reset and trim_start come from a digital vector source whose edges sit where the analog pins cross mid-rail, plus the 20 ps bridge delay. Magic ties the capacitance of each resistor body to ground through 1e15 ohm only, and the deck sets rshunt=1e12, which took a 40 ns copy from 179 to 134 CPU seconds (design notes, Device count of the extracted trim run). The KLU solver saved about 2 percent, and starting the search sooner would save at most 3 percent, because the synchroniser cycles and the settled fused code before trim_start are fixed.

The Drawn trim path column comes from run 21 (the CI run on a clean clone of commit b9d65cc, 37 minutes on eight cores), where every block is simulated from its drawn layout. The sum is 15,813 CPU seconds, 3,813 over the budget, and signoff/pending lists the miss. A second CI run on a clean clone of commit 5015f94, with the same circuits and benches, took 16,486 CPU seconds with every figure unchanged, so the sum moves by about 4 percent with the machine. Drawing raised the trim run from 409.5 to 553.6 CPU seconds at typ. Its transistors grew from 155 to 177, because the extractor writes one transistor a finger (the comparator has 46 where its schematic had 36 devices) and the kit's buffer and gate cells now carry their drawn wiring, and every drawn net adds its wiring capacitance and couplings to the matrix. The same holds for the hold-step benches, which simulate the detector, the track-and-hold and the comparator, and for det_settle and p1db, which simulate the whole macro.

Three cuts were made while drawing. The track-and-hold and the detector were redrawn with fewer, wider fingers (50 to 19 and 41 to 22), which took thold_edge from 273.9 to 187.8 CPU seconds at typ (design notes, Finger count of the drawn trim path). The comparator's pairs were drawn with four and two fingers of 20 and 10 um, so it has 46 fingers where its schematic's finger counts would have given 82. The hold-step and front-end benches shunt every node with 1e12 ohm, as the trim bench does. The standby bench now averages over a whole clock period, which added about 35 CPU seconds a corner (design notes, Standby current read over half a clock period). The budget would need the trim run near 400 CPU seconds again, which the step and the device count of the drawn blocks do not allow without a change of the trim bench's method.

What is not measured yet
------------------------

The following have not been run:

- the switching time after a mode change, which the island recharge through rhigh sets and which no row of the specification bounds;
- the held level's droop and pull (thold_droop) at corners other than typ; it is a bench with no row, which `signoff run` does not run;
- the flow's timing with the slow and fast RC corners, because the flow extracts one RC corner and the script uses it at both Liberty corners.

The crossings of the ranges were run once outside CI (`make crossings`), before the detector, comparator and hold-step benches were cut for cost and before the gate driver, detector, track-and-hold and comparator were drawn, and they have not been run since. At slow_cold_tone_low the stepped detector bench gives a level 5.5 percent and a slope 2.7 percent higher than the table, because the former bench had not settled there (`signoff sim benches/crossings.toml detector --corner slow_cold_tone_low`, before and after the change, 2026-12-24). Crossings of the ranges holds every figure against its limit, and the failures are listed in signoff/pending with every other open item.
