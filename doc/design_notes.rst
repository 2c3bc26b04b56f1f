Design notes
============

Each note below records a failure met while the design was built, what caused it and what the design now does instead. Figures name the run that showed them.

Bank centred on the match point
-------------------------------

The first trim bank added its middle capacitance to a fixed ANT capacitor chosen for the best match at 60 GHz. The bank's own switch resistance moves the Tx-loss optimum below the match point, so code 0 was the lowest-loss code and the search always ran to the end of the range. The fixed ANT capacitor was removed and L4 was set to 130 pH, which puts the lowest Tx loss at code 7 at typ and between codes 2 and 10 at the other corners (signoff sim sparam, every corner, 2026-12-22).

Bank switch size against the ANT capacitance
--------------------------------------------

Wider bank switches lower the on-resistance of each unit but add off-state capacitance at ANT, which the Rx resonator must absorb. Larger switches pushed the smallest bank capacitance past the ANT capacitance that the match leaves for the bank. Each unit then became a 17 um nMOS with four fingers beside a 1.79 um square cap_cmim (two and then one finger later, see Bank loss against the match and Device count of the extracted trim run).

Measures on node differences
----------------------------

A `meas` on `v(a,b)` inside a `dowhile` loop failed after the first pass, because ngspice evaluates the difference as a behavioural vector that the loop does not rebuild. Every measure in the benches now reads single nodes, and the difference is taken with `let`.

Double clocking in co-simulation
--------------------------------

With separate low and high thresholds on the `adc_bridge`, a slow clock edge passed through the unknown state and the logic in `d_cosim` saw two rising edges. The bridges now use one threshold at half the supply.

Bridge delays
-------------

The XSPICE bridges default to 1 ns edges and delays, a tenth of a clock period, which moved the slot edges against the analog clock. The input bridges now take 20 ps, the co-simulated logic 300 ps and the output bridges 150 ps edges ahead of the kit's buffer cells.

Inverters left by flop mapping
------------------------------

`dfflibmap` placed an inverter ahead of every falling-edge and active-low flop, and the netlist carried inverters that did nothing useful. An `opt` pass after `dfflibmap` and before `abc` merges them, and the logic now maps to 72 kit cells.

Logic on transistors too slow at a fine step
--------------------------------------------

The synthesised logic on kit-cell transistors ran far beyond the CPU budget over a whole search at a 20 ps step. The logic runs of the standby and trim-current benches have no 60 GHz tone, so they allow steps of up to 1 ns between clock edges, where the source always puts a point. Each average spans whole periods of the comparator pattern, four clock cycles, because the idle current swings from 1.10 to 1.52 uA from one clock period to the next with the cmp input, and each window ends on a clock edge, because `meas avg` averages only between the first and the last point inside the window. The trim-current bench runs one whole search from reset and averages the slots of codes 3 to 14 (178 CPU seconds at typ with its front-end run). The standby bench reads the logic idle after reset, and idle from the state that a search leaves, set with `.ic` on the flip-flops, because a search run to its end settles slowly: 20 to 60 ns after trim_done it still read 4.6 percent above the level that it reaches some 250 ns later (standby logic, typ, plain ngspice, 2026-12-24). A standby run takes 53 to 67 CPU seconds a corner (signoff sim standby, every corner, 2026-12-24).

Hold step below its target
--------------------------

The first track-and-hold lifted the held level by only 2.3 mV at the nominal hold edge and 1.6 mV with the edge 300 ps early (signoff sim thold_edge, typ, 2026-12-22), short of the 4 to 6 mV that the search needs so that the held level never falls. The charge of the nMOS switch takes away most of what the step capacitor puts in. The step capacitor was enlarged from 1.8 um to 2.05 um square, after the preamplified comparator had added its input capacitance to the hold node. The step is now 4.0 to 4.6 mV at slow_cold, 5.8 to 6.1 mV at typ and 6.8 to 6.9 mV at fast_hot over a hold edge moved by plus and minus 300 ps (signoff sim thold_edge, 2026-12-22). The step grows with the detector level, because the pMOS half of the switch injects more charge at a higher input, so the spread over corners is wider than the 4 to 6 mV aim.

Comparator offset
-----------------

The first StrongARM comparator showed a 3.57 mV standard deviation of input offset over 30 seeded samples at typ (signoff sim comparator, typ, 2026-12-22), about three times what its row allows. Gate-offset sensitivity runs at tt showed that the cross-coupled pairs and the reset devices, at 1 um² and 0.13 um², set most of it, because the input pair runs in strong inversion and gives the latch only about twice its own offset in gain. A two-stage static preamplifier with a gain of about 21 now sits ahead of a small latch, so that the latch's offset is divided by that gain. Its first pair is 80 um wide and 0.5 um long, so it runs in weak inversion with 40 um² of gate each. The 3-sigma bounds are now -1.95 and 2.06 mV (signoff sim comparator, typ, 30 samples, 2026-12-22). A single preamplifier stage was tried first and reached only 1.25 mV sigma, and its pair went into triode at 0.05 V input when the latch kicked its outputs.

SR latch at its midpoint
------------------------

In a plain operating point the comparator's SR latch could settle with both outputs at about half the supply, which draws some 30 uA and would read as an unknown level in the logic. The latch's reset side now takes en as a third input, so a disabled comparator holds out low and outb high.

Off-state stress of the shunt switches
--------------------------------------

With the off-state drain and source held at vdd, an off shunt device would see about 1.64 V from gate to drain at 6 dBm and 1.32 V, beyond the 1.5 V rating. The gate driver now holds the off islands at a mid rail of vdd/2 from an rhigh divider, and the p1db bench rates the compression point no higher than the power at which any device reaches 1.5 V.

Search that keeps code 0
------------------------

In every whole-circuit trim run, at all four corners and with -3 and +3 mV at the comparator input, the search kept code 0 and still met its rows, with the searched code at most 0.067 dB above the best (signoff run in CI, 2026-12-23). The cause is the flat loss curve of the bank. Over all 16 codes the Tx loss moves by 0.1 dB at typ and 0.33 dB at slow_hot, and code 0 is never more than 0.07 dB worse than the best code, which is below the hold step of about 0.08 dB at the detector slope. An earlier typ run with a 1.9 um step capacitor and -3 mV at the comparator took the best code 6 (signoff sim trim, typ, 2026-12-22), so the loop can move when a code clears the step.

Moving the bank centre with L4 was tried in a scratch copy. At 124 pH the best code rose by only one, to 8 at typ, and the ANT return loss in Tx mode fell to 9.9 dB at fast_hot, below its row (signoff sim sparam, typ, slow_hot and fast_hot, 2026-12-23), so L4 stays at 130 pH. The fix belongs to the next cut of the bank: a steeper loss curve across the codes, so that a wrong code costs more than the hold step, or a bank centred so that code 0 lies well away from the best code.

Offset rows that ran without their offset
-----------------------------------------

The whole-circuit deck set its own default with `.param vos=0`. The sign-off tool writes a row's parameters ahead of the deck body, so the deck's own line overrode them and every trim_offset run of the first cut ran with no offset at all. It showed in the generated run deck, where the deck's line stands after the tool's, and a two-line ngspice deck confirmed that the later definition wins. Decks now set no parameter that a row or a corner can set. benches/defaults.sp holds the defaults (vos, ltol, l4tol) and the configuration includes it through [spice] include, ahead of the tool's own parameter lines. The offset itself is applied as a threshold shift (delvto) of the comparator's first input device, so the bench instantiates the top cell unchanged. A shift of -3 mV there moves the comparator's measured offset to 3.00 mV (comparator bench at typ with the shift applied, plain ngspice, 2026-12-23).

Bank loss against the match
---------------------------

The bank was to be redesigned so that its lowest-loss code is also its best-match code. Scratch runs showed that this cannot be done with an sg13_lv switch. At typ the 17 um switch has an on-resistance of about 35 ohm and an off capacitance of 7.2 fF, a time constant of 0.25 ps, and the loss that a unit adds per fF of step cannot fall below omega squared times that constant. Units from 17 um to 80 um at the same 2 fF step cut that loss by at most 28%, and the larger units add fixed capacitance at ANT, so L4 must come down and its own loss cancels the gain. A lossless ideal bank puts the lowest loss and the best Tx return loss on the same code, and an ideal switch that does not change over corners narrows the spread of best codes from 2 to 11 to 5 to 9 (sparam at typ and the other corners, scratch netlists). A larger bank with L4 near 105 pH raised Tx loss from 1.57 to 1.78 dB at typ, a bypassed bias on each bit moved the best code by only 1 to 3 codes for 0.02 to 0.05 dB more loss, and a 2.27 fF step left the corner spread at 8 codes. The bank keeps its 17 um units with two fingers instead of four, which halves the device count that extraction will write, and L4 moved from 130 to 126 pH, which centres the best codes at 2 to 11 over the corners (signoff sim sparam, every corner, 2026-12-23). The lowest-loss code still lies 4 to 10 codes below the best-match code, and every choosable code keeps at least 10.2 dB of ANT return loss.

Detector rectifying while disabled
----------------------------------

With 12 dBm into TX, the highest power the datasheet rates, the disabled detector's gate still got about 0.7 of the ANT swing through the coupling capacitor, and its diode load and mirror had no enable, so the tone was rectified into vdd_trim. The front end drew 91 uA outside trim at fast_hot (standby at 12 dBm, fast_hot, first-cut detector, signoff sim, 2026-12-23). A pMOS header driven by the enable now feeds the sources of the diode load and the mirror, so the rectifying branch is open while disabled, and the detector draws 0.07 uA there. The largest voltage across any detector device at 12 dBm while disabled is 1.35 V at fast_hot (plain ngspice, fast_hot and typ only).

Detector floor at slow_cold
---------------------------

At ss and -40 C the filter node sits only 0.2 to 0.4 V above ground, below the follower's gate-source drop of about 0.55 V, so the follower was cut off below about -2 dBm and the slope at -3 dBm was 7 mV/dB (detector at -4, -3 and -2 dBm, slow_cold, signoff sim, 2026-12-23). The follower is now 96 um wide on the same 20 um sink, about eight times the width at a lower current, which lowers its gate-source drop by about 100 mV and gives 33 mV/dB at -3 dBm. A first try halved the sink instead, which left 0.28 mV of start-up error at the first strobe at slow_hot, because the comparator's enable kicks the live input by about 5 mV and the weaker follower recovered too slowly. The detector levels at 0 dBm rose by 85 to 150 mV at every corner.

Hold step after the detector change
-----------------------------------

The higher detector levels and the wider follower raised the designed hold step from about 6 mV to 9.1 to 10.0 mV at typ, slow_cold and fast_hot (thold_edge, signoff sim, 2026-12-23), above the 4 to 7 mV that keeps the search's resolution near 0.1 dB. The step capacitor went from 2.05 um to 1.4 um square, which gives 6.08 mV at typ, 6.24 mV at slow_cold and 5.37 mV at fast_hot with the hold edge on time, and 5.37 to 6.56 mV over a hold edge moved by plus and minus 300 ps (thold_edge, signoff sim, 2026-12-23).

Track-and-hold clock current outside trim
-----------------------------------------

With the clock running and trim off, the track-and-hold drew 4.1 uA from vdd_trim at fast_hot, and the standby total reached 6.8 uA against a budget of 6 (standby, fast_hot, signoff sim, 2026-12-23). clk drove the top pMOS of the NOR that makes the switch gates, whose channel charge came from vdd_trim at every clock cycle. The take pMOS now sits on top and the clock pMOS below it, so outside trim the clock pMOS has no path to vdd_trim. The standby total is now 3.84 uA at fast_hot and 2.68 uA at typ (signoff sim standby, 2026-12-23). The hold edge is unchanged, since it is made by the NOR's nMOS.

Control vectors lost between plots
----------------------------------

The p1db and detector decks now run an AC point for every code before their transients, to find the worst choosable code. ngspice creates each `let` vector in the plot that is current at the time, and a later analysis only finds vectors of its own plot or of the constants plot. The p1db deck defined its period after the AC runs, so its transient steps could not read it, the deck wrote rows with a field missing, and the post script failed the bench at every corner (signoff run, 2026-12-23). Both decks now switch to the constants plot (`setplot const`) before defining their own vectors. p1db at typ then gave 12.37 dBm (signoff sim p1db, typ, 2026-12-23).

Switch core capacitance after drawing
-------------------------------------

The first drawn swcore kept M3 and each M4 unit at 120 um. Its extraction gave 98 fF at txn with M3 off, against 56 fF in the schematic (swcore_coff at typ). The Metal1 combs of the PCell add 12.7 fF from txn to s3, and the TopMetal2 trunk, the CTX feed and the drain stack add 14.9 fF to vss. That capacitance pulled the Tx pi section away from 60 GHz, and Tx loss rose from 1.75 to 2.58 dB at typ with every RF row still met (signoff sim sparam, every corner, 2026-12-23). M3 and each M4 unit are now 90 um wide, which gives 82 to 85 fF at txn over the corners with five fingers, and L5 moved from 125 to 100 pH to restore the Rx match on the larger drawn rxn capacitance. A 70 um device cut Tx loss further but left only 1.3 dB of isolation margin at slow_hot (scratch copies of the drawn core, sparam).

Best code on the drawn core
---------------------------

On the drawn core the lowest Tx loss lies at code 0 at every corner, so the project's row best_code_range is missed. Each on unit adds 0.02 to 0.04 dB of loss, which is more than the match that it restores. Three attempts were made, each with sparam on scratch copies of the drawn blocks at typ, slow_hot and fast_hot:

- L4 from 84 to 126 pH, with L3 from 95 to 145 pH and L5 from 90 to 125 pH, on the 120 um core. The slow corners stayed at code 0 or 1 while fast_hot reached 15, a spread of more than 11 codes, and ANT return loss fell below 10 dB at the settings that moved the slow corners.
- Bank units with a 2.05 um plate, with a 25 um switch and with two fingers. The larger plate put every corner at code 0, and the wider or two-finger switch moved typ and fast_hot to code 15 while slow_hot stayed at 4 to 11.
- M3 and M4 at 70 and 90 um with L4 from 100 to 126 pH, and an ideal 20 fF added at or taken from ANT. The code of best ANT return loss moved with the change, and the lowest-loss code stayed at 0.

The search still finds the code of largest delivered power, which is what the tester wants, and the bank still moves the match when L4 is off its value (trim_resolution). The row stays listed as out of reach with its best figure, code 0.

Layout of the switch core
-------------------------

The kit's via_stack PCell stopped with a TypeError when vn_columns and vn_rows were given as strings, so the script draws centred via arrays from the rule sizes instead. The first extraction named the two M4 gates net_159_83_8_64 and net_188_53_7, because the two units are mirror images and the matcher cannot tell g4a from g4b. Labels on g3i, s3, s4, g4a and g4b in Metal2 in the top cell give the extracted nets their schematic names, which the p1db probes need.

Layout of the trim bank
-----------------------

The first drawing had off-grid vias (V1.a to V4.a), because the drain centre fell at 0.7275 um and float sums placed cuts 1 nm off the 5 nm grid. The drain strap now sits on a 5 nm centre and the cuts are drawn in whole database units. At a 2.4 um plate the PCell's top plate grows past the MIM and the antn bus came within 1.34 um of the dummy's plate (TM1.b), so the bus ends are kept 1.7 um from the dummy's plate as read from the PCell. The eight bit-3 units are symmetric and their inner nets came out unnamed, so every unit's u and gi are labelled in the top cell (xu3a/u and so on). Shortening the drain's Metal2 once left a Via1 row above the end of the Metal1 drain strap and inside the gi strap, which shorted u to gi in every unit in LVS, and two via rows fixed it. Offsetting the two resistors of a unit left a notch under 0.31 um between their implant boxes (pSD.b, EXTB.b), and one pSD, nSD and EXTBlock rectangle over both resistors cleared it.

Device count of the extracted trim run
--------------------------------------

The first extracted trim run, with M3 and the M4 units at 120 um and ten fingers each and the bank at one finger a unit, took 1617.7 CPU seconds at typ, against 890 to 950 on the schematic (signoff sim trim, typ, 2026-12-23). Copies of the typ deck on the 90 um core with ten fingers, cut to 40 ns, showed where the time went: 179 s drawn, 122 s schematic, 127 s with the resistor-body nets removed, and 150 s with half the switch fingers (plain ngspice on copies of the typ run deck). Magic ties the capacitance of each rhigh body to ground through 1e15 ohm only, and the small couplings from those nets to the wires around them cost more than the extra transistors. Every resistor body touches its own terminals, so rerouting the bank's control lines removed only part of the couplings. The trim deck now sets rshunt=1e12, which took the 40 ns copy from 179 to 134 s, and the switch devices have five fingers of 18 um instead of ten. Gate resistance is not extracted, and each finger's poly stays far below the 7.2u rhigh in series with the gate. The extracted run still takes 1073 to 1163 CPU seconds over the ten trim runs of the CI run on a clean clone (2026-12-23), mostly above the 18 minutes aimed at, and signoff/pending keeps that row.

Model block run that never started
----------------------------------

The first block run of the model held the switch core, the bank, the detector input and an inductor as one S-parameter analysis of twelve ports. ngspice never reached the analysis, and nine ports already took 4 s against 0.8 s for eight (plain ngspice on a copy of the typ run deck). The core keeps its eight ports, and the bank, the detector input, one DC block and the inductor are now driven by plain AC sources and read from their currents, which takes the block run to about 1 CPU second.

DC blocks folded into the node shunts
-------------------------------------

The first fit took each node's shunt branch as the row sum of the core's admittance matrix. Each cap_rfcmim carries a substrate network at the node between its plate and its feed, and near its series resonance that network reappears as large shunt parts at both plates with opposite signs. M3 came out with -6 ohm in series, and the pin nodes with -120 to +118 ohm. The model now takes each DC block as the T of one block alone (its plate arm of 0.45 ohm, 7.8 pH and 746 fF, its substrate network and its 2.2 pH feed at typ) and subtracts that block's plate shunts from the row sums. What remains is the wiring capacitance at each pin (5 to 12 fF) and the physical branches of M3 (65 fF off), M4 (3.4 ohm on) and the L5 return. The DC blocks inside the core agree with the block alone within 0.18 percent, and the couplings that the model leaves out are below 0.001 percent of any node's own admittance (signoff sim model, every corner, 2026-12-24).

Detector fit beyond the follower's range
----------------------------------------

The first detector fit, a square law with one compression term over 0.18 to 0.36 V at antn, missed by 6.4 mV, because the follower flattens above 0.3 V. The fit now uses five amplitudes from 0.20 to 0.30 V, the range that 0 dBm at TX gives across the codes, and a series up to the cube of the tone's power, which fits within 0.03 to 0.16 mV over the corners (signoff sim model, every corner, 2026-12-24).

Model language limits in Icarus
-------------------------------

Icarus Verilog 13 rejects unpacked structs, so the model packs each complex number, element and ABCD matrix into a logic vector of reals through $realtobits. Its $isunknown gave true for a known concatenation of mode, code and trim_en, which kept the switch model from ever evaluating, so the model tests for an unknown by the reduction XOR instead. Icarus also does not search the including file's folder for an `include, so the corner's values are a package that is compiled ahead of the model.

Trunk wiring outside the model's block runs
-------------------------------------------

The front end places the estimates of the txn and rxn trunks (9.08 pH and 0.139 ohm each) at its tx and rx pins, while the model's block runs see swcore alone. With those two elements set to zero in the corner packages of the same runs, the model lies 0.074 to 0.079 dB from the transistors, against 0.0063 to 0.0090 dB with them (signoff sim model, every corner, 2026-12-24, and the model recompiled in Icarus on copies of its corner packages). The bench therefore reads the estimates from the file that the layout writes and the netlists include, and the model holds each trunk as a series R and L at its port pin, in both modes. A missing file or an unparsed line in it stops the bench.

Detuned trim case on the drawn core
-----------------------------------

The detuned trim rows ran with L4 at 0.76 of its value, chosen on the first-cut schematic. On the drawn core that detuning left code 0 the best code (0 dB excess against the 0.2 dB that the guard row holds), so the rows no longer proved that the search moves. The model gave the best code and code 0's excess against the detuning at typ: code 1 and 0.001 dB at 0.76, code 12 and 0.099 dB at 0.6, and code 15 and 0.259 dB at 0.5 (model/pohtrimswitch_typ.sv in Icarus, 2026-12-24). On the transistors, L4 at 0.5 gave code 0 only 0.202 dB above the best, and 0.47 gave 0.2506 dB with the search ending at code 13, 0.0236 dB above the best code 15 (signoff sim trim, typ, no offset, 2026-12-24). The rows now run with L4 at 0.47 of its value, where Tx loss is 4.1 to 4.4 dB. Their limits are unchanged. At 0.47 the copy whose search has its comparison inverted ends at code 15, the best code, and passes trim_resolution (make inverted-sense, typ, 2026-12-24), whereas at 0.76 it had failed with 0.244 dB. The logic bench around the model catches that copy with 183 failed checks, and signoff/pending lists the miss of the trim row.

Held level in the whole trim run
--------------------------------

The whole trim run at typ seemed to show two faults of the track-and-hold, read from the levels at one clock edge a cycle: the held level started only 2.2 mV above code 0's level, and it then sagged by 0.3 to 0.5 mV at each code change, 5.9 mV over the search, against the 0.5 mV that the plan allows for droop and kickback (signoff sim trim, typ, no offset, 2026-12-24). Reading the live and held levels every 0.5 ns on a copy of the typ run deck that stops at 72 ns showed the first to be a misreading. The level taken as code 0's settled level was read inside the track window, where tracking from the preset hold capacitor had pulled the live level down to 303 mV and the follower was overshooting; code 0 had settled at 413.5 mV before the window, and once code 1 is applied the held level sits 6.0 mV above that (plain ngspice, 2026-12-24). A bench of the track-and-hold and comparator driven by a stepped live level, thold_droop, found the cause of the second: the held level follows the live level by 0.15 of its change and gives it back when the live level returns, while at a steady live level it moves by 0.019 mV over a search (signoff sim thold_droop, typ, 2026-12-24). The tail of the comparator's first stage follows the common level of its inputs, and the held-side input device, 80 um by 0.5 um for its offset, couples the hold node to that tail through its gate capacitance. No device was changed. The pull keeps the designed step above every lower level, so it cannot make the search take a worse code, and it widens the threshold for a better code by 1/(1 - 0.15); the datasheet's trim sequence carries that into the resolution. A larger hold capacitor or a smaller input pair would shrink the pull at the cost of acquisition time or offset.

Detector settling bench over its time-out
-----------------------------------------

The det_settle bench had a time-out of 15 minutes a run. Beside the ten trim runs of a whole CI run its four runs took 713 to 819 s on 2026-12-24 (CI run on a clean clone of commit 4634ff7), and in the next CI run, of commit 298b3c6, three took 834 to 869 s and the one at slow_hot had not finished after 900 s, so detector_startup and detector_ringing gave no value there and the sign-off failed. The deck runs 65 ns of the whole front end with the 60 GHz tone at a 1 ps step, with Gear integration and the configuration's relative tolerance of 1e-4, which the ringing figure of 0.3 mV is read against. The bench now keeps the tool's default time-out of 30 minutes; its deck and figures are unchanged.


Wiring inductance of the drawn core
-----------------------------------

Magic extracts capacitance only, so no deck held the inductance of the drawn RF path. swcore's txn and rxn trunks ran 54 um on 4 um TopMetal2 from the core's bottom edge to the DC blocks, with the shunt device part way along, and by Grover's formula for a rectangular bar the part from the pin to the shunt device alone carried about 17 pH, 13 to 17% of L3, L4 and L5. With all three inductors 15% high the ANT return loss fell to 8.1 dB at typ and 7.6 dB at slow_hot (sparam on the extracted core, 2026-12-24), and the bank cannot correct that, because more inductance asks for less capacitance and code 0 is already its least.

The pins now sit at the devices instead of the core's edge: txn and rxn on the drain taps of M3 and M4, brn and l5n on the plate feeds of CBR and CRET, and antn on the TopMetal1 join of CBR and CANT. The trunk below each shunt device and the antn bridge to the left edge are gone, so no segment remains between a pin and the first device, and each lumped inductor is the value between two pins, leads included. What remains are the two trunks from the drain taps to the CTX and CRX feeds, 19.7 um each, 9.08 pH and 0.139 ohm at 60 GHz. The layout script writes them into build/gds/swcore_wiring.sp beside the GDS, and afe places each at its port pin, where it commutes with the DC block. With the estimates counted, Tx loss is 2.06 dB at typ and 2.16 dB at slow_hot, and every choosable code keeps at least 13.6 dB of ANT return loss in both modes (signoff sim sparam, every corner, 2026-12-24). Because the network between the pins did not change, L3, L4 and L5 keep 133, 126 and 100 pH.

Operating point of the RF benches
---------------------------------

sparam and p1db reached their operating points only through ngspice's dynamic gmin stepping, 33 rounds in the sparam log at typ, with warnings that bank resistors exceeded the rhigh model's vmax on the way (CI run, 2026-12-24). The schematic showed the same, so the extraction was not the cause. Two things stopped Newton from converging from zero. The detector's output det had no DC path outside trim: the follower and its sink are off, the track-and-hold's switch is open, and only leakage set its level. Removing either the detector or the track-and-hold from a copy of the sparam deck let the operating point converge, and so did a nodeset on det alone. The detector now has a clamp, a 1 um nMOS driven by its disable, that holds det at vss outside trim in the way that the preset holds the hold node, so both comparator inputs carry the same drain load. Newton still failed from zero whenever a bank bit was high, because it cannot cross the chain of buffer, inverters and rhigh-fed gates in one step, and a nodeset on that bit's pin alone let it converge. The RF benches therefore start every operating point with the control pins low and det at the clamp level, and release them to the levels that the deck sets. All 32 mode and code states of the sparam deck then converge without gmin stepping, and no vmax warning remains, on the schematic and on the extracted core (plain ngspice on copies of the typ run deck, and signoff sim sparam, typ, 2026-12-24). The extracted resistor bodies tied through 1e15 ohm were not the cause: with the same start, the extracted deck converges as directly as the schematic one.

At slow_cold this is not enough. In the CI run of commit 44a20f1 every operating point of sparam and p1db at typ, slow_hot and fast_hot converged directly, while at slow_cold each still went through ngspice's dynamic gmin stepping, which completed every time, so no run fell back to a transient operating point and no vmax warning was printed (run logs of that CI run, 2026-12-24). On copies of the slow_cold sparam deck that solve the first operating point alone (plain ngspice, 2026-12-24), it converges directly with ss devices at 27 C or with tt devices at -40 C, and still steps gmin with ss devices at -40 C and 1.2 V. Neither rshunt=1e12, nor a limit of 1000 DC iterations, gmin of 1e-10, abstol of 1e-10, vntol of 1e-5, nor dropping the nodeset changed that, and neither did removing the detector and track-and-hold or the bank from the deck. The converged point holds no node outside the rails. The node that Newton cannot reach from the start at slow_cold was not found; signoff/pending lists it as rf_operating_point_slow_cold.

Detector error after a carry
----------------------------

The detector settling bench stepped the bank between the two adjacent codes of largest ANT power change (14 to 15), where one unit switches, and its ringing figure stayed near 0.01 mV. At a carry up to fifteen units switch at once. The bench now follows the search. The bank holds fuse code 15 when trim_en rises, code 0 arrives 20 ns later and is strobed 10 ns after that, and the carries 3 to 4 and 7 to 8 follow, each strobed 10 ns after the code change. Each strobe is compared with the level over the last 2 ns of a 20 ns stage. The first of these errors is the start-up row's figure, and the largest of the three is the ringing row's. One transient of 102 ns covers all three, and only det is saved.

Reading the bank gates, the islands, the mid rail and det every 0.25 ns on the schematic core at slow_cold, for the step from 7 to 8, showed the cause (plain ngspice copies of the deck, 2026-12-24). The eight bit-3 gates are fed through their own 20 kohm rhigh from a minimum inverter, and they took about 3 ns to pass from 0.45 to 1.0 V. While they were partly on, the ANT amplitude fell by up to 3 percent. The detector integrates that dip into a fall of det of about 10 mV, which recovers with a time constant of about 2.3 ns at its filter node, so det was still 2.8 mV low at the strobe. The mid rail was not the cause. The islands of the units that turn off are pulled to -0.13 V through their gate-drain capacitance and take tens of nanoseconds to return through the minimum mid-rail inverter, and the mid rail sags by 43 mV and recovers over more than 100 ns, but det moved by less than 0.25 mV while they did. A mid-rail inverter eight times wider with a four times larger mid-rail capacitor left the error at 2.6 mV.

The four bank bit drivers are now 4 um pMOS and 2 um nMOS. On the schematic core this brought the error of the 7 to 8 step at slow_cold from 3.0 to 1.3 mV. Drivers twice as wide again gave the same error, because the bank's own gate resistors then set the edge. The mid rail and its divider are unchanged, so the current outside trim is unchanged.

On the extracted core the bench then gave 1.10 mV at slow_cold, 1.62 mV at slow_hot and 0.53 mV at fast_hot at the first strobe after the step from fuse code 15 to code 0, and 0.77 mV at slow_cold after the carry 7 to 8 (signoff sim det_settle, every corner, 2026-12-24). The bench still held take high for the whole run, so the live input carried the hold capacitor at every code, while in the search it carries it only during code 0's take. It also read code 0 at its strobe, whose decision the logic discards: code 0 is always taken, and the level that the search keeps is the one at code 0's hold edge, 20 ns after code 0 reaches the bank. The bench now drives take as the search does, from 5 ns before code 0 to code 0's hold edge, and reads code 0 there and each carry at its strobe. Code 0 is then within 0.10 to 0.29 mV at every corner, and the carries within 0.22 mV except 7 to 8 at slow_cold, which is 0.586 mV short (signoff sim det_settle, every corner, 2026-12-24, with the new take).

A detector whose filter node is twice as fast (the mirror output twice as wide into half the load resistance) left that error at 0.567 mV and moved the detector's level at slow_cold from 225 to 188 mV, so it was not kept (the same bench at slow_cold and slow_hot on a copy, 2026-12-24). The filter node is therefore not what is slow after a carry. detector_ringing stays missed at slow_cold and is listed in signoff/pending with the four attempts of this section. The miss is 0.586 mV, or about 0.007 dB at the detector's slope of 79.9 mV/dB at slow_cold (signoff sim detector, 2026-12-23), against the 0.3 dB that the trim rows allow.

Those figures came from gear steps with a 1 ps limit, which the step control split to about 0.42 ps on average. With its limit at 0.5 ps, gear gave 0.517 mV for the same carry at slow_cold and 0.316 mV at code 0 at typ, so its figures had not converged. Trapezoidal steps of 0.5, 1 and 2 ps, with the tone pre-warped to what the trim run shows, agree within about 0.01 mV on every error (0.466, 0.475 and 0.472 mV for the carry at slow_cold; plain ngspice copies of the deck, 2026-12-24). The bench now runs trapezoidal steps of 2 ps. The carry 7 to 8 at slow_cold is then 0.45 mV short and code 0 at typ 0.294 mV (signoff sim det_settle, every corner, 2026-12-24, with the front end's code buffers removed), so detector_ringing stays missed at slow_cold and detector_startup is met with little margin at typ.

Hold step read with the follower's overshoot
--------------------------------------------

The hold-step benches drove the detector from a 60 GHz source that gave a live level of about 0.58 V at typ and tracked once, for 5 ns, from the preset hold capacitor. They gave a step of 5.37 to 6.56 mV over the corners and the hold-edge sweep and 4.03 to 6.53 mV over 30 mismatch samples (signoff sim thold_edge and thold_mismatch, 2026-12-23). In the whole trim run at typ the held level rose by only 2.9 mV at code 0's hold edge once the pull of 0.15 is taken out: it was 417.48 mV at the hold edge and 419.49 mV one slot later, with the live level 6.2 mV lower (signoff sim trim, typ, no offset, 2026-12-24). The benches had counted the follower's overshoot after the large first acquisition as part of the step, at a live level far above that of the trim run. With that spread a mismatch sample could fall under the comparator's 3 mV offset.

The benches now run the first slots of the search as the whole circuit does. They have the trim run's clock, trim_en, take and ph with the logic's delay and edges, the kit's buffers and gates of the front end and the top level, and the comparator loaded by a logic input. The drive at antn gives the live levels of the fused code and of code 0 in the trim run at typ (about 400 and 413 mV), with the step between them when code 0 is applied. With the old step capacitor (1.4 um square) this bench gives a step of 3.05 mV at typ, against the 2.9 mV of the whole circuit. The step capacitor was sized on it to 1.9 um square, which gives 5.59 mV at typ with the hold edge on time (signoff sim thold_edge, typ, 2026-12-24). In the whole trim run at typ the held level then sits 5.32 mV above its value at code 0's hold edge one slot later, while the live level falls 2.19 mV, so the step is 5.65 mV with the pull taken out (signoff sim trim, typ, no offset, 2026-12-24).

Code 0 held on the follower's overshoot
---------------------------------------

Code 0's take tracked for one 5 ns window from the preset hold capacitor. The charge drawn from the follower pulled the live level down to 303 mV, and the follower then overshot, so the hold edge caught the held level 4.4 mV above code 0's settled 413.1 mV (signoff sim trim, typ, no offset, 2026-12-24). Every later code therefore had to beat code 0 by that overshoot on top of the step and the offset. thold_step did not show it, because it read the held level against the live input, which overshoots with it: for a 300 mV step at typ it gave 0.13 mV while the held level ended 3.48 mV above the settled live level (signoff sim thold_step, typ, 2026-12-24).

take now rises at the falling edge before code 0 is applied and stays high until code 0's hold edge, so the track-and-hold tracks in three windows: at the fused code's level, at code 0's level while it settles, and at code 0's settled level. The last window corrects only the few millivolts that the code change and the strobe leave. In the whole trim run at typ the held level at code 0's hold edge is 413.27 mV against 413.16 mV at code 0's strobe (signoff sim trim, typ, no offset, 2026-12-24). thold_step prints the held level at code 0's hold edge against the settled live level of a run with the switch open, after the three windows from 330 mV below: at most 0.05 mV either way at the four corners (signoff sim thold_step, 2026-12-24). At slow_cold the live level is 220 mV, so that run starts the hold 110 mV below ground, lower than the preset ever takes it.

Power sweep held to a steady state
----------------------------------

The p1db bench starts every input power from the operating point and reads the last 8 of 40 cycles, while the islands' bypass (about 20 kohm into 746 fF) and the mid rail settle over tens of nanoseconds. A sweep that held every power 15 ns and stepped the tone up from one power to the next did not finish within the tool's time-out of 30 minutes at typ or at fast_hot (signoff sim p1db, typ and fast_hot, 2026-12-24). With a time-out of two hours it ran at fast_hot, but failed its own check that every device peak moves by less than 5 mV between two 8-cycle windows 7.5 ns apart: at 12 dBm M3's drain-source peak still moved 6 mV, and from 14 dBm on, where M3 is far past its rating, the peaks moved by up to 0.12 V (signoff sim of that sweep, fast_hot, 2026-12-24). A copy of that deck at fast_hot with the tone stepped to 12 dBm at 75 ns and held there to 195 ns (plain ngspice, 2026-12-24, 1675 CPU seconds on a loaded machine) gives these figures at 12 dBm:

.. list-table::
   :header-rows: 1

   * - At 12 dBm, fast_hot
     - ANT amplitude (V)
     - M3 drain-source peak (V)
     - M3 gate-drain peak (V)
   * - 40 cycles from the operating point (signoff sim p1db, fast_hot, before this change)
     - 0.9798
     - 1.366
     - 1.416
   * - 15 ns after the step from 10 dBm
     - 0.9795
     - 1.381
     - 1.418
   * - 120 ns after the step
     - 0.9760
     - 1.387
     - 1.422

The worst device voltage rises by 6 mV from the 40-cycle figure and was still creeping by 0.2 mV in the last 15 ns; the gain falls by 0.03 dB. Between 12 and 14 dBm the worst voltage rises by about 0.15 V/dB, so the stress limit of 12.38 dBm at fast_hot lies about 0.04 dB lower in the steady state. The 40-cycle bench stays in CI, because the held run costs about 28 CPU minutes a corner. `make p1db-hold` runs the held case (benches/p1db_hold.sp) at fast_hot, the corner with the lowest stress limit, with its own row held_stress_12dbm: the worst device peak after 120 ns at 12 dBm, at most 1.5 V. Its post script fails if a device peak moved by more than 5 mV between the last two windows, 15 ns apart. It gives 1.4223 V after 120 ns, 78 mV inside the rating, 4.7 mV above its value 15 ns after the step, and 0.2 mV of movement over the last 15 ns, so held_stress_12dbm is met (make p1db-hold, fast_hot, 2026-12-24).

Trim run at a longer step
-------------------------

A profile of the extracted trim deck at typ, cut to 10 ns and run under perf, put 55 percent of the time in the PSP model's code and 16 percent in the maths library that it calls, 2 percent in the resistor model and 19 percent in ngspice itself. The run holds 191 PSP transistors: swcore 15, trimbank 17, gatedrv 34, envdet 14, trackhold 15, sacomp 36, and 60 in the kit's cells, 24 of them in the bench's tester-pin buffers. Every time point takes 3.0 Newton iterations at 1 and at 2 ps, and still 3.0 with reltol at 2e-3 or with vntol at 10 uV and abstol at 1 nA, so the cost follows time points times transistors.

Trapezoidal integration at a fixed step h shows the network a tone at f as one at tan(pi f h)/(pi h), 60.72 GHz for 60 GHz at the former 0.99873 ps. Doubling the step with the tone unchanged lowered the ANT level by 0.25 dB on a 40 ns copy of the deck. A source pre-warped to atan(pi f_seen h)/(pi h) shows the network the same frequency at any step. The deck now runs at 1.75 ps with the source set so that the network sees 60.72 GHz as before. Over the whole run at typ no code's loss moved by more than 0.0041 dB (signoff sim trim, typ, no offset, before and after the change, 2026-12-24). At 2 ps the steady ANT level of the fused code on the 40 ns copy held within 0.001 dB, but over the search the losses tilted by up to 0.024 dB at code 15, because the pre-warp holds for the linear network only, and the detector's harmonics then fall elsewhere. At 2.5 and 3 ps the 40 ns copy was 0.12 to 0.18 dB off, and the step control split steps, so those saved nothing.

The pre-warp keeps what the former step showed, 1.2 percent above the tone. Against a 0.25 ps run of the 40 ns copy, which shows 60.04 GHz, the former 1 ps deck reads the fused code 0.040 dB and code 0 0.015 dB lower (plain ngspice on copies of the typ run deck, 2026-12-24). A 2 ps copy pre-warped to exactly 60 GHz lies within 0.002 and 0.007 dB of that reference. The trim rows compare codes within one run, so a shift that all codes share does not enter them.

The bench's tester-pin buffers on trim_done and code[3:0] loaded nothing that the search sees, and the trim bench now reads those pins at the logic's output bridge. The front end's four code buffers repeated what the gate driver's first inverters do, and the logic's outputs now drive those inverters directly. Together these remove 36 of the 191 transistors, and they moved no code's loss by more than 0.0004 dB at typ (same runs).

Wire estimates in the drawn schematics
--------------------------------------

LVS refused the first track-and-hold and detector drawings because their schematics still held the capacitors that stood for wire loads (CWH and CWI on the hold and live nodes, CWG and CWF on the detector gate and filter node). No layout can draw an ideal element. The estimates were removed from the schematics, because the extracted netlists now carry the drawn loads.

Detector gate on a routing track
--------------------------------

The first detector drawing placed the square-law device in the nMOS row some 30 um from the coupling capacitor, and gdet ran along the shared Metal3 channel between the vb and dd tracks. Extraction gave gdet about 7 fF (3.8 fF to vss, 1.5 fF to vb and 1.3 fF to dd) against the 1 fF that the schematic had estimated, and the coupling divider fell from about 0.7 to 0.42. The block's own slope row read 35.8, 8.4 and 31.8 mV/dB at typ, slow_cold and fast_hot, with the follower cut off at slow_cold (signoff run of the detector configuration on the first drawing, 2026-12-25). Moving the row under the capacitor gave 49.4 mV/dB at typ in the macro, because about 20 um of Metal2 still crossed the channel (signoff sim detector, typ, 2026-12-25). The square-law device now sits directly under the capacitor's via stack with its own substrate tap, the bias resistor joins the stack by about 5 um of Metal2, and gdet has no track. Its wiring is 1.84 fF, and the macro's detector slope is 72.3 mV/dB at typ against 74.9 on the schematic (signoff sim detector, typ, 2026-12-25). With the gdet track gone, dd sat next to vbs with 4.4 fF between them, so the vss track now runs between the two.

Well taps beside wide pMOS fingers
----------------------------------

When the track-and-hold's fingers were widened from 2 um to 4 to 8 um, DRC reported NBL.a twelve times. A pMOS well wider than 3 um in both directions gets a generated nBuLay, which met the small well tap's own nBuLay in a neck under 1 um wide. The well tap is now drawn over the whole finger height, so the two merge with no neck.

Finger count of the drawn trim path
-----------------------------------

The extractor writes one PSP device for each drawn finger, and the whole-circuit benches cost about as much more as they have devices. The first drawings of the track-and-hold and the detector had 50 and 41 fingers, against 18 and 21 devices in their schematics, and the hold-step bench rose from 217 to 367 CPU seconds at typ (signoff sim thold_step, typ, 2026-12-25). They now have 19 and 22 fingers of 3 to 12 um. The switch's dummies keep the switch's finger width and half its finger count, so they still cancel its channel charge, and thold_edge fell from 273.9 to 187.8 CPU seconds at typ (signoff sim thold_edge, typ, 2026-12-25).

Standby current read over half a clock period
---------------------------------------------

With the drawn track-and-hold, the front end's current outside trim read 5.21 uA at typ against 1.47 uA with its schematic (signoff sim standby, typ, 2026-12-25). The clock wiring couples into nodes held by vdd_trim, and the 6 to 12 ns window held a falling clock edge and no rising one, so the coupled charge was counted in one direction only. The window now runs from 7 to 17 ns, one whole clock period, and the front end reads 1.28 uA, with 2.60 uA in all outside trim at typ and 3.70 uA at fast_hot (signoff sim standby, typ and fast_hot, 2026-12-25).

Offset of the drawn comparator
------------------------------

The first drawing of the comparator that passed DRC and LVS had a systematic offset of 1.36 mV at typ, against 0.03 mV on its schematic, which would have taken nearly half of the 3 mV that the offset rows allow. Removing the extracted capacitors net by net showed about 0.6 mV from dp and dn, and about 0.3 mV each from pap and pan, qn and qp, and the clock. Each twin pair of nets now shares one track, xp and xn run between vss shields with the clock moved away from them, the long spines beyond the rows gave way to Metal5 connections placed in mirrored pairs, and the two halves of the pMOS row stand 2.5 um clear of the tail switch. The offset of the drawn block is now -0.07 mV (signoff sim comparator, typ, no mismatch, 2026-12-25). The same script once shorted the tail to xnb, because the search that places the Metal5 connections ran past its range and used its last candidate, which lay on another net. It now stops with an error when no place is free.

Decision time of the drawn comparator
-------------------------------------

Wiring on the latch nodes slowed the decision at 1 mV from 2.28 ns on the schematic to 3.44 ns at typ in the first drawing (signoff sim sacomp_decision, typ, 2026-12-25). The short devices now sit against their channel rather than the tie strip, gate risers leave beyond the source, and the two outputs lie either side of en, which brought it to 2.55 ns at typ and 3.33 ns at slow_cold. The remaining loss is mostly wiring on xp and xn (about 0.24 ns) and on xpb and xnb (about 0.19 ns). The logic registers the decision at the clock's falling edge, about 4.8 ns after the strobe, so the row holds 4 ns at 1 mV. The 1 ns for 0.1 mV that the trim sequence asks for is not met even by the schematic (2.28 ns at 1 mV), and signoff/pending lists it.

Detector start-up on the drawn trim path
----------------------------------------

With every block drawn, code 0 read 0.3027 mV above its settled value at its hold edge at typ, against 0.2924 mV before the comparator was drawn and a limit of 0.3 mV, and the carry 7 to 8 at slow_cold read 0.517 mV short (CI run of commit b9d65cc, 2026-12-25). The mid rail, the n lines of bits 0 and 3 and two bank islands were read every 0.5 ns on a copy of the typ deck of that run (plain ngspice, 2026-12-25). When the bank leaves fuse code 15 for code 0, fifteen islands leave vss for the mid rail. Their charge pulls the mid rail from 600 to 465 mV within 10 ns, and the 0.6 pF capacitor behind the 115 kohm divider gives it back at about 1 mV/ns. The n-line drivers' pMOS sources sit on that rail with their gates at vss, so they conduct in subthreshold and bring bit 3's line up at only 10 mV/ns. Det follows the islands' junction capacitance at ANT and still drifts down by about 0.04 mV/ns at the hold edge.

Six changes were tried on copies of the decks of that run, with the figures at code 0's hold edge:

- mid-rail capacitors of 28 and 32 um square: 0.299 and 0.287 mV at typ, 0.308 and 0.317 mV at slow_hot;
- n-line drivers with 4 and 8 um pMOS: 0.341 and 0.350 mV at typ, because the faster pull drew the mid rail down to 390 mV;
- a mid-rail capacitor of 40 um square: 0.273 mV at typ, 0.198 at slow_cold, 0.329 at slow_hot and 0.123 at fast_hot;
- that capacitor with 4 um pMOS drivers: 0.130 mV at typ, 0.263 at slow_cold, 0.318 at slow_hot and 0.149 at fast_hot, with the carry 7 to 8 at slow_cold 0.551 mV short;
- a 60 um capacitor with 4 um pMOS drivers: 0.070 mV at typ and 0.319 at slow_cold.

Each moved the miss to another corner, and none changed the carry error at slow_cold, which the bank gates' own edges set (Detector error after a carry). The circuit is unchanged. detector_startup and detector_ringing are listed in signoff/pending with these attempts. A mid rail that holds its level under the islands' charge needs either a much lower divider impedance, against the 3 uA that the driver may draw, or a buffered rail, which is a change to the gate driver's architecture.
