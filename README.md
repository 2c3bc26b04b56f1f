# pohtrimswitch

pohtrimswitch is a 57 to 66 GHz single-pole double-throw transmit/receive switch hard macro for IHP SG13G2, with a one-time production trim of its antenna-node resonator. Two shunt nMOS devices (M3 on the Tx side, M4 twice its size on the Rx side) and three lumped inductors form two C-L-C pi networks that share ANT. A 4-bit cap_cmim bank at ANT sets the resonator. At test, a 0 dBm 60 GHz tone drives TX, a square-law detector at ANT reads the delivered power for each of the 16 codes, and a SystemVerilog state machine keeps the code with the largest level, using one track-and-hold and one StrongARM comparator behind a preamplifier. The tester reads the found code and blows it into fuses.

The circuits are hand-written SPICE on the kit's sg13_lv devices (one block a file in spice/), and the trim logic is synthesisable SystemVerilog (rtl/). swcore and trimbank are drawn by klayout.db scripts (layout/) and simulated as extracted.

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
| swcore | spice/swcore.sp, layout/swcore.py | M3, M4 as two repeated M3, rhigh gate and island bias, source bypasses, DC blocks, L5 return capacitor; drawn |
| trimbank | spice/trimbank.sp, layout/trimbank.py | 15 repeated units (cap_cmim and nMOS switch) grouped 1, 2, 4, 8, with a dummy at each end of the row; drawn |
| ind_q15 | spice/ind_q15.sp | lumped inductor with Q = 15 at 60 GHz, used for L3, L4 and L5 |
| gatedrv | spice/gatedrv.sp | complementary drivers for mode and the bank bits, and the mid rail for off islands |
| envdet | spice/envdet.sp | cap_cmim coupling at ANT, square-law nMOS, mirror and filter, one source follower, enable |
| trackhold | spice/trackhold.sp | transmission gate, hold capacitor with a designed positive hold step, preset |
| sacomp | spice/sacomp.sp | two-stage preamplifier and StrongARM latch with SR latch, enable |
| afe | spice/afe.sp | the front end: swcore, trimbank, inductors, gatedrv, envdet, trackhold and kit buffers |
| pohtrimswitch | spice/pohtrimswitch.sp | afe beside sacomp and its strobe gate |
| trim_fsm | rtl/trim_fsm.sv | search logic with gated clock, start synchroniser, fuse multiplexer |

## Results

swcore and trimbank are drawn, and the RF, trim, detector and current rows simulate their extracted netlists (capacitance only). The decks of those rows also hold gatedrv, envdet, trackhold, sacomp, the lumped inductors and the kit's buffer cells as schematic netlists, so signoff reports every row as met or missed on the schematic, and signoff/pending says so. The comparator and hold-step rows simulate sacomp and trackhold alone and are schematic figures. typ is tt, 1.2 V, 27 C; slow_cold ss, 1.08 V, -40 C; slow_hot ss, 1.08 V, 85 C; fast_hot ff, 1.32 V, 85 C. The RF rows are the worst over every code within 0.3 dB of the best Tx loss.

| Row | Limit | Netlist | typ | slow_cold | slow_hot | fast_hot | Run |
|---|---|---|---|---|---|---|---|
| Tx insertion loss at 60 GHz | at most 4.0 dB | extracted core | 2.18 | 2.21 | 2.30 | 2.23 | 1 |
| | | schematic | 1.65 | 1.76 | 1.83 | 1.63 | 2 |
| Rx insertion loss at 60 GHz | at most 3.5 dB | extracted core | 2.45 | 2.50 | 2.58 | 2.53 | 1 |
| | | schematic | 2.41 | 2.52 | 2.55 | 2.39 | 2 |
| Isolation, 57 to 66 GHz | at least 18 dB | extracted core | 24.9 | 24.3 | 22.8 | 24.5 | 1 |
| | | schematic | 24.6 | 23.9 | 22.4 | 24.1 | 2 |
| ANT return loss, Tx, 58 to 64 GHz | at least 10 dB | extracted core | 13.2 | 12.7 | 13.5 | 14.1 | 1 |
| | | schematic | 13.1 | 13.9 | 13.8 | 12.2 | 2 |
| ANT return loss, Rx, 58 to 64 GHz | at least 10 dB | extracted core | 14.1 | 14.0 | 15.1 | 14.2 | 1 |
| | | schematic | 14.2 | 12.9 | 14.6 | 17.1 | 2 |
| Best code, detector off | 2 to 13 | extracted core | 0 | 0 | 0 | 0 | 1 |
| | | schematic | 0 | 0 | 0 | 3 | 2 |
| Input P1dB, Tx mode (rated at the 1.5 V device limit) | at least 6 dBm | extracted core | 12.6 | 12.5 | 12.5 | 12.4 | 1 |
| Detector slope at 0 dBm | at least 15 mV/dB | extracted core | 73.8 | 79.9 | 65.3 | 62.3 | 1 |
| Detector error at the first strobe | within 0.3 mV | extracted core | 0.013 | 0.023 | 0.064 | 0.005 | 5 |
| Follower ringing after a code step | at most 0.3 mV | extracted core | 0.009 | 0.010 | 0.005 | 0.008 | 5 |
| Comparator offset, 3 sigma of 30 samples | within 3 mV | schematic | -1.95 to 2.06 | | | | 3 |
| Hold step, 30 mismatch samples | at least 3 mV | schematic | 4.03 to 6.53 | | | | 3 |
| Trim circuitry current outside trim, 85 C, 12 dBm at TX | at most 10 uA | extracted core | 2.68 | 2.80 | 2.80 | 3.82 | 1 |
| Trimmed code above best, no offset | at most 0.3 dB | extracted core | 0 | | | | 4 |
| Trimmed code above best, offset of -3 and +3 mV | at most 0.3 dB | extracted core | 0 | | | | 4 |
| Trimmed code above best, L4 at 0.76 | at most 0.15 dB | extracted core | 0 | | | | 4 |
| Code 0 above best, L4 at 0.76 | at least 0.2 dB | extracted core | 0 (missed) | | | | 4 |
| Tx loss at the mid code, before trim | reported | extracted core | 2.17 | | | | 4 |
| Searched code (best code with the detector on) | | extracted core | 0 (0) | | | | 4 |
| Trim-mode supply current | at most 1.0 mA | extracted core | 0.394 | 0.262 | 0.285 | 0.563 | 1 |
| Logic bench failures, reset unknowns, power-up failures | 0 | RTL and netlist | 0, 0, 0 | | | | 3 |

Runs:

1. `signoff sim signoff/pohtrimswitch.toml BENCH` at the four corners for sparam, p1db, detector and standby and trimcur on the drawn blocks, 2026-12-23.
2. The same sparam runs with --schematic, 2026-12-23.
3. The whole `signoff run` on 2026-12-23 before the blocks were drawn, on the first-cut core with 120 um switches. The comparator, hold-step and logic benches hold no drawn block.
4. `signoff sim signoff/pohtrimswitch.toml trim --corner typ` on the drawn blocks, 2026-12-23.
5. The CI run on a clean clone on 2026-12-23 (whole `signoff run` of the three configurations on the drawn blocks, before the attempt records of best_code_range were added).

On the drawn core the lowest Tx loss lies at code 0 at every corner, even with L4 at 0.76 of its value, because each on unit of the bank adds more loss than the match that it restores (doc/design_notes.rst, Best code on the drawn core). The search keeps code 0, which is also the best, so the trim rows are met, while best_code_range and the guard row of the detuned case are missed and listed in signoff/pending with the three recorded attempts. One extracted trim run takes 1073 to 1163 CPU seconds in CI (run 5), and the whole CI took 47 minutes. A copy whose search has its comparison inverted ends at code 15, 0.244 dB above the best code in the detuned case, and fails trim_resolution (make inverted-sense, typ, 2026-12-23). The planted circuit fault (the M4 gate driver fed from mode) still fails isolation on the drawn core (5.6 dB at typ), and the planted layout fault (the CBR feed without its via to the brn trunk) fails LVS of swcore. The model and the three flow rows have no bench yet, and signoff/pending lists them with every other open item.

## Commands

You need the IHP SG13G2 kit under `PDK_ROOT`, a Python with KLayout's module as `PYTHON_EXE`, ngspice with OSDI, Icarus Verilog, Verilator, Yosys with its built-in read_slang, Python 3 with scikit-rf and pytest, and `signoff`, the project's sign-off tool.

Trim the macro at the typical corner and print the found code and the loss of every code:

    make trim

Run the tests of the measurement scripts and the logic:

    make test

`make build` synthesises the trim logic to sg13g2 cells, writes its transistor netlist and compiles its co-simulation image, and both targets above call it. flow/logic_spice.py writes that netlist, because Yosys's own write_spice gives the kit's cells no supply pins, while their SPICE subcircuits end with VDD and VSS. `make plots` runs the sparam bench at the four corners and redraws doc/plots/sparam_codes.png from them. `make crossings` runs the shortest bench of each block at the crossings of the specification's ranges (fast and hot at 1.08 V, slow transistors with bcs passives, fast with wcs, the inductors 5% low and high, and the detector 3 dB low at slow_cold) and writes doc/crossings.rst. `make inverted-sense` runs the detuned trim case on a copy whose search has its comparison inverted. These two take about 20 and 15 minutes and are not part of CI. `make layout` draws swcore and trimbank into build/gds with the kit's PCells, and `make build` calls it. The layout scripts need a Python with KLayout's module, given as PYTHON_EXE. `make layout-plots` redraws doc/plots/swcore_layout.png and doc/plots/trimbank_layout.png from the GDS. `make signoff` runs `signoff run` on signoff/swcore.toml and signoff/trimbank.toml (DRC, LVS, extraction and one row on each drawn block) and on signoff/pohtrimswitch.toml (the macro). Only a last line of `SIGNOFF PASS` from each of those commands means the design is signed off; `SIGNOFF OPEN` means that every failing item is listed in signoff/pending with its reason. CI (.ci/run) installs what it needs, builds, runs the tests and the three sign-off runs, and prints signoff/pending.

Bench parameters that a row or a corner can set (the comparator offset vos, the inductor tolerances ltol and l4tol, the detector's tone power detector_dbm) take their defaults from benches/defaults.sp, which the configuration includes. A deck never sets them itself, because its own `.param` line would override the row's value.

## Documents

- doc/datasheet.rst: pins, operation, the trim sequence and the measured figures
- doc/design_review.rst: the failing cases found by review, their fixes and the runs that cover them
- doc/design_notes.rst: design failures met so far, with cause and fix
- doc/attempts/: the three recorded attempts on best_code_range
- doc/crossings.rst: every figure of the crossing runs against its limit, generated by benches/crossings_table.py (`make crossings`)
- doc/plots/sparam_codes.png: Tx loss and ANT return loss of every bank code at the four corners, drawn by benches/plot_sparam.py (`make plots`)
- doc/plots/swcore_layout.png and doc/plots/trimbank_layout.png: the drawn blocks, drawn from the GDS by layout/plot_layout.py (`make layout-plots`)
