# pohtrimswitch

pohtrimswitch is a 57 to 66 GHz single-pole double-throw transmit/receive switch hard macro for IHP SG13G2, with a one-time production trim of its antenna-node resonator. Two shunt nMOS devices (M3 on the Tx side, M4 twice its size on the Rx side) and three lumped inductors form two C-L-C pi networks that share ANT. A 4-bit cap_cmim bank at ANT sets the resonator. At test, a 0 dBm 60 GHz tone drives TX, a square-law detector at ANT reads the delivered power for each of the 16 codes, and a SystemVerilog state machine keeps the code with the largest level, using one track-and-hold and one StrongARM comparator behind a preamplifier. The tester reads the found code and blows it into fuses.

The circuits are hand-written SPICE on the kit's sg13_lv devices (one block a file in spice/), and the trim logic is synthesisable SystemVerilog (rtl/) that goes through the kit's stock OpenROAD flow (flow/). All six analog blocks are drawn by klayout.db scripts (layout/) and simulated as extracted, beside the kit's own layouts of its buffer and gate cells. A real-number SystemVerilog model of the macro (model/) takes its values from block runs at each corner and agrees with the transistors on Tx loss.

## Block diagram

```
         C_dc          L3       C_br              L4              C_dc
  TX ----||----+------[===]------||----+--------[===]--------+------||---- RX
               |                       |                     |
               M3                      | ANT                 M4 (2 x M3)   L5 and C_ret to vss
               |                       |                     |
             C_s3                      +-- trimbank (4 bit)  C_s4
                                       +-- C_c -- envdet -- follower --+-- trackhold --+
  ANT ----||---------------------------+                               |               |
         C_dc                                                          +--> sacomp <---+
                                                                              |
        mode -----------------------> gatedrv <-- bank[3:0] -- trim_fsm <-- cmp, clk, reset,
                                (gates and island biases of M3, M4, bank)    trim_start, fuse_code[3:0]
                                                     trim_done, code[3:0] <--
```

| Block | File | Contents |
|---|---|---|
| swcore | spice/swcore.sp, layout/swcore.py, layout/wiring.py | M3, M4 as two repeated M3, rhigh gate and island bias, source bypasses, DC blocks, L5 return capacitor; drawn, with the wiring estimates of its RF trunks |
| trimbank | spice/trimbank.sp, layout/trimbank.py | 15 repeated units (cap_cmim and nMOS switch) grouped 1, 2, 4, 8, with a dummy at each end of the row; drawn |
| ind_q15 | spice/ind_q15.sp | lumped inductor with Q = 15 at 60 GHz, used for L3, L4 and L5; a model that the macro's configuration includes, not drawn |
| gatedrv | spice/gatedrv.sp, layout/gatedrv.py | complementary drivers for mode and the bank bits, and the mid rail for off islands; drawn |
| envdet | spice/envdet.sp, layout/envdet.py | cap_cmim coupling at ANT, square-law nMOS, mirror and filter, one source follower, enable, output clamp outside trim; drawn |
| trackhold | spice/trackhold.sp, layout/trackhold.py | transmission gate, hold capacitor with a designed positive hold step, preset; drawn |
| sacomp | spice/sacomp.sp, layout/sacomp.py | two-stage preamplifier and StrongARM latch with SR latch, enable; drawn |
| afe | spice/afe.sp | the front end: swcore, trimbank, inductors, gatedrv, envdet, trackhold and kit buffers, with swcore's wiring estimates at its tx and rx pins |
| pohtrimswitch | spice/pohtrimswitch.sp | afe beside sacomp and its strobe gate |
| trim_fsm | rtl/trim_fsm.sv, flow/trim_fsm | search logic with gated clock, start synchroniser, fuse multiplexer; OpenROAD configuration |
| model | model/ | real-number model: switch network, detector, track-and-hold and comparator, with typical values |

## Results

The table is the datasheet's (pohtrimswitch datasheet, Results), where the plots and the notes on each row are. typ is tt, 1.2 V, 27 C; slow_cold ss, 1.08 V, -40 C; slow_hot ss, 1.08 V, 85 C; fast_hot ff, 1.32 V, 85 C. Extracted means that every analog block of the run is simulated from its drawn layout, extracted with capacitance only, beside the kit's own layouts of its buffer and gate cells and the lumped inductor model. Schematic means that no drawn block is in the run. The RF rows are the worst over every code within 0.3 dB of the best Tx loss.

| Figure | Limit | Source | typ | slow_cold | slow_hot | fast_hot | Bench (run) |
|---|---|---|---|---|---|---|---|
| Tx insertion loss at 60 GHz (dB) | at most 4.0 | extracted | 2.06 | 2.09 | 2.16 | 2.11 | sparam (21) |
| Tx insertion loss, schematic core (dB) |  | schematic | 1.65 | 1.76 | 1.83 | 1.63 | sparam (2) |
| Rx insertion loss at 60 GHz (dB) | at most 3.5 | extracted | 2.41 | 2.42 | 2.51 | 2.50 | sparam (21) |
| Rx insertion loss, schematic core (dB) |  | schematic | 2.41 | 2.52 | 2.55 | 2.39 | sparam (2) |
| Tx-mode isolation, 57 to 66 GHz (dB) | at least 18 | extracted | 24.9 | 24.2 | 22.7 | 24.4 | sparam (21) |
| Tx-mode isolation, schematic core (dB) |  | schematic | 24.6 | 23.9 | 22.4 | 24.1 | sparam (2) |
| ANT return loss in Tx mode, 58 to 64 GHz (dB) | at least 10 | extracted | 13.9 | 13.3 | 14.3 | 14.6 | sparam (21) |
| ANT return loss in Tx mode, schematic core (dB) |  | schematic | 13.1 | 13.9 | 13.8 | 12.2 | sparam (2) |
| ANT return loss in Rx mode, 58 to 64 GHz (dB) | at least 10 | extracted | 14.0 | 14.0 | 14.8 | 13.5 | sparam (21) |
| ANT return loss in Rx mode, schematic core (dB) |  | schematic | 14.2 | 12.9 | 14.6 | 17.1 | sparam (2) |
| Code of lowest Tx loss, detector off | 2 to 13 | extracted | 0 | 0 | 0 | 0 | sparam (21) |
| Input power at which a switch device first reaches 1.5 V (dBm) | at least 6 | extracted | 12.5 | 12.4 | 12.4 | 12.4 | p1db (21) |
| Input 1 dB compression, Tx mode (dBm) |  | extracted | 22.4 | 21.6 | 21.9 | 23.3 | p1db (21) |
| Detector slope at 0 dBm into TX (mV/dB) | at least 15 | extracted | 72.3 | 78.4 | 63.7 | 61.4 | detector (21) |
| Detector level at 0 dBm (mV) |  | extracted | 358 | 160 | 219 | 568 | detector (21) |
| Detector error at code 0's hold edge after the fuse code (mV) | within 0.3 | extracted | 0.303 (missed) | 0.163 | 0.284 | 0.253 | det_settle (21) |
| Worst detector error where the search reads it, code 0 and the carries 3 to 4 and 7 to 8 (mV) | at most 0.3 | extracted | 0.303 (missed) | 0.517 (missed) | 0.284 | 0.253 | det_settle (21) |
| Hold step one slot after code 0 is taken, hold edge moved by plus and minus 300 ps (mV) |  | schematic | 5.58 to 5.61 | 5.08 to 5.10 | 5.28 to 5.29 | 6.04 to 6.05 | thold_edge (14) |
| Held level at code 0's hold edge against the settled live level, take from 330 mV below (mV) | within 0.3 | extracted | 0.011 | 0.012 | -0.172 | -0.002 | thold_step (21) |
| Held level droop over the fifteen slots of a search (mV) |  | schematic | 0.019 |  |  |  | thold_droop (17) |
| Held level change for each volt of live level change |  | schematic | 0.15 |  |  |  | thold_droop (17) |
| Hold step under mismatch, 30 samples (mV) | at least 3 | extracted | 5.16 to 5.47 |  |  |  | thold_mismatch (21) |
| Comparator offset, 3-sigma bounds of 30 samples (mV) | within plus and minus 3 | extracted | -1.97 to 1.85 |  |  |  | comparator (21) |
| Trim circuitry current outside trim at 85 C, 12 dBm at TX, clock running (uA) | at most 10 | extracted | 1.47 | 1.61 | 1.61 | 2.79 | standby (21) |
| Trim-mode supply current (mA) | at most 1.0 | extracted | 0.360 |  |  |  | trimcur (21) |
| Searched code above the best code, no offset (dB) | at most 0.3 | extracted | 0 |  |  |  | trim (21) |
| Searched code above the best code, offset of -3 and +3 mV (dB) | at most 0.3 | extracted | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 | trim (21) |
| Searched code above the best code, L4 at 0.47 of its value (dB) | at most 0.15 | extracted | 0.082 |  |  |  | trim (21) |
| Code 0 above the best code, L4 at 0.47 of its value (dB) | at least 0.2 | extracted | 0.221 |  |  |  | trim (21) |
| Searched code above the best code, L4 at 0.47, offset of -3 and +3 mV (dB) | at most 0.15 | extracted | 0.020 and 0.020 | 0.010 and 0.123 | 0.028 and 0.028 | 0.030 and 0.022 | trim (21) |
| Tx loss at the mid code 8 before trim (dB) |  | extracted | 2.04 | 2.19 | 2.32 | 1.99 | trim (21) |
| Searched code (best code with the detector on) |  | extracted | 0 (0) |  |  |  | trim (21) |
| Model Tx loss against the transistors, worst of 16 codes (dB) | at most 0.4 | model and extracted | 0.0064 | 0.0084 | 0.0091 | 0.0090 | model (21) |
| Failed checks of the logic bench around the model | 0 | RTL and synthesised netlist | 0 |  |  |  | logic (9) |
| Unknown outputs after reset, power-up failures | 0 and 0 | RTL and synthesised netlist | 0 and 0 |  |  |  | logic (9) |
| Routing violations of trim_fsm | 0 | routed netlist | 0 |  |  |  | flow (10) |
| Worst setup slack of trim_fsm, 5% derate (ns) | at least 0 | routed netlist | 1.798 (slow Liberty), 2.385 (fast) |  |  |  | flow (10) |
| Worst hold slack of trim_fsm, 5% derate (ns) | at least 0 | routed netlist | 0.423 (slow Liberty), 0.147 (fast) |  |  |  | flow (10) |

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
20. The CI run on a clean clone of commit e0e4b92, 2026-12-24 (`.ci/run`, 27.5 minutes on eight cores, 11,645 CPU seconds in the macro's sign-off): every row of the macro's sign-off at the corners that its configuration names, with the trim run at 1.75 ps steps and the block benches cut for cost (pohtrimswitch datasheet, Simulation cost).
21. The CI run on a clean clone of commit b9d65cc, 2026-12-25 (`.ci/run`, 37 minutes on eight cores, 15,813 CPU seconds in the macro's sign-off): every row of the macro's sign-off, with every analog block simulated from its drawn layout.

On the drawn core the lowest Tx loss lies at code 0 at every corner, because each on unit of the bank adds more loss than the match that it restores (Design notes, Best code on the drawn core). The search keeps code 0, which is also the best, so the trim rows are met, while best_code_range is missed and listed in signoff/pending with its three recorded attempts. The detuned case now runs with L4 at 0.47 of its value, where the lowest loss moves to code 15 and the search must move. With every block drawn, code 0's detector error at its hold edge is 0.303 mV at typ, 0.003 mV over its limit, and the macro's sign-off takes 15,813 CPU seconds against its budget of 12,000; both are listed in signoff/pending. The planted faults are caught: the core's M4 gate pin wired to g3, M3's driver output, in the front end fails isolation, L5 joined to antn instead of rxn fails model_agreement (2.08 dB at typ), the CBR feed without its via fails LVS of swcore, and a search that skips code 15 fails the logic bench. signoff/pending lists every open item.

## Commands

You need the IHP SG13G2 kit under `PDK_ROOT`, a Python with KLayout's module as `PYTHON_EXE`, ngspice with OSDI, Icarus Verilog, Verilator, Yosys with its built-in read_slang, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with scikit-rf, matplotlib and pytest, and `signoff`, the project's sign-off tool.

Trim the macro at the typical corner and print the found code and the loss of every code:

    make trim

Run the tests of the measurement scripts and the logic:

    make test

`make build` synthesises the trim logic to sg13g2 cells, writes its transistor netlist and compiles its co-simulation image, and both targets above call it. flow/logic_spice.py writes that netlist, because Yosys's own write_spice gives the kit's cells no supply pins, while their SPICE subcircuits end with VDD and VSS. `make plots` runs the sparam, p1db, detector_transfer and model benches at the four corners and one trim at typ, and redraws the datasheet's plots from them (about 40 CPU minutes). `make flow` takes trim_fsm through the OpenROAD flow into build/flow and prints its routing violations and slacks, as the flow bench does. `make model-typ` reruns the model bench at typ and rewrites model/pohtrimswitch_typ.sv, the typical values that the logic bench compiles with the model. `make crossings` runs the shortest bench of each block at the crossings of the specification's ranges (fast and hot at 1.08 V, slow transistors with bcs passives, fast with wcs, the inductors 5% low and high, the wiring estimates at half and one and a half times, and the detector 3 dB low at slow_cold) and writes doc/crossings.rst. `make inverted-sense` runs the detuned trim case on a copy whose search has its comparison inverted, and `make stuck-low` runs it with a 3 mV offset on a copy whose comparator output is tied low. `make p1db-hold` holds 12 dBm at TX for 120 ns at fast_hot and checks that the switch device voltages have settled within the kit's rating (benches/hold.toml). These take about 45, 20, 20 and 30 minutes and are not part of CI. `make layout` draws the six analog blocks into build/gds with the kit's PCells, writes swcore's wiring estimates into build/gds/swcore_wiring.sp, and `make build` calls it. The scripts share the drawing and via helpers of layout/kit.py and need a Python with KLayout's module, given as PYTHON_EXE. `make layout-plots` redraws doc/plots/BLOCK_layout.png of each block from the GDS. `make signoff` runs `signoff run` on the six block configurations signoff/swcore.toml, trimbank.toml, gatedrv.toml, envdet.toml, trackhold.toml and sacomp.toml (DRC, LVS, extraction and one row on each drawn block) and on signoff/pohtrimswitch.toml (the macro). Only a last line of `SIGNOFF PASS` from each of those commands means the design is signed off; `SIGNOFF OPEN` means that every failing item is listed in signoff/pending with its reason. CI (.ci/run) installs what it needs, builds, runs the tests and the seven sign-off runs, prints the CPU seconds of every simulator run of each sign-off with each bench's sum and the total (benches/cpu_report.py, from the `cpu_s` line that every run writes into its log), and prints signoff/pending. A run that left no such line fails CI.

Bench parameters that a row or a corner can set (the comparator offset vos, the inductor tolerances ltol and l4tol, the detector's tone power detector_dbm) take their defaults from benches/defaults.sp, which the configuration includes. A deck never sets them itself, because its own `.param` line would override the row's value.

## Documents

- doc/datasheet.rst: pins, operation, the trim sequence, the trim logic, the model, the results and the limits of use
- doc/design_review.rst: the failing cases found by review, their fixes and the runs that cover them
- doc/design_notes.rst: design failures met so far, with cause and fix
- doc/attempts/: the three recorded attempts on best_code_range
- doc/crossings.rst: every figure of the crossing runs against its limit, generated by benches/crossings_table.py (`make crossings`)
- doc/plots/sparam_codes.png: Tx loss and ANT return loss of every bank code at the four corners, drawn by benches/plot_sparam.py (`make plots`)
- doc/plots/p1db.png, detector_transfer.png, model_agreement.png and trim_run.png: compression and device voltages, the detector's transfer, the model against the transistors, and one whole-circuit trim, drawn by benches/plot_p1db.py, plot_detector.py, plot_model.py and plot_trim.py (`make plots`)
- doc/plots/swcore_layout.png and doc/plots/trimbank_layout.png: the drawn blocks, drawn from the GDS by layout/plot_layout.py (`make layout-plots`)
