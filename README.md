# pohtrimswitch

pohtrimswitch is a 57 to 66 GHz single-pole double-throw transmit/receive switch hard macro for IHP SG13G2, with a one-time production trim of its antenna-node resonator. Two shunt nMOS devices (M3 on the Tx side, M4 twice its size on the Rx side) and three lumped inductors form two C-L-C pi networks that share ANT. A 4-bit cap_cmim bank at ANT sets the resonator. At test, a 0 dBm 60 GHz tone drives TX, a square-law detector at ANT reads the delivered power for each of the 16 codes, and a SystemVerilog state machine keeps the code with the largest level, using one track-and-hold and one StrongARM comparator behind a preamplifier. The tester reads the found code and blows it into fuses.

The circuits are hand-written SPICE on the kit's sg13_lv devices (one block a file in spice/), and the trim logic is synthesisable SystemVerilog (rtl/). Nothing is drawn yet. Every figure below is a schematic figure with estimated wire loads.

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
| swcore | spice/swcore.sp | M3, M4 as two repeated M3, rhigh gate and island bias, source bypasses, DC blocks, L5 return capacitor |
| trimbank | spice/trimbank.sp | 15 repeated units (cap_cmim and nMOS switch) grouped 1, 2, 4, 8 |
| ind_q15 | spice/ind_q15.sp | lumped inductor with Q = 15 at 60 GHz, used for L3, L4 and L5 |
| gatedrv | spice/gatedrv.sp | complementary drivers for mode and the bank bits, and the mid rail for off islands |
| envdet | spice/envdet.sp | cap_cmim coupling at ANT, square-law nMOS, mirror and filter, one source follower, enable |
| trackhold | spice/trackhold.sp | transmission gate, hold capacitor with a designed positive hold step, preset |
| sacomp | spice/sacomp.sp | two-stage preamplifier and StrongARM latch with SR latch, enable |
| afe | spice/afe.sp | the front end: swcore, trimbank, inductors, gatedrv, envdet, trackhold and kit buffers |
| pohtrimswitch | spice/pohtrimswitch.sp | afe beside sacomp and its strobe gate |
| trim_fsm | rtl/trim_fsm.sv | search logic with gated clock, start synchroniser, fuse multiplexer |

## Results

All figures are schematic figures with estimated wire loads, from a whole `signoff run` on 2026-12-23 (typ is tt, 1.2 V, 27 C; slow_cold ss, 1.08 V, -40 C; slow_hot ss, 1.08 V, 85 C; fast_hot ff, 1.32 V, 85 C). The p1db row comes from the CI run on a clean clone on the same day, because that whole run's p1db deck failed in its control script before the fix. The RF rows are the worst over every code within 0.3 dB of the best Tx loss.

| Row | Limit | typ | slow_cold | slow_hot | fast_hot | Bench |
|---|---|---|---|---|---|---|
| Tx insertion loss at 60 GHz | at most 4.0 dB | 1.75 | 1.91 | 2.05 | 1.79 | sparam |
| Rx insertion loss at 60 GHz | at most 3.5 dB | 2.08 | 2.26 | 2.42 | 2.04 | sparam |
| Isolation, 57 to 66 GHz | at least 18 dB | 26.2 | 25.2 | 24.0 | 26.0 | sparam |
| ANT return loss, Tx, 58 to 64 GHz | at least 10 dB | 10.7 | 11.1 | 11.0 | 10.2 | sparam |
| ANT return loss, Rx, 58 to 64 GHz | at least 10 dB | 13.3 | 13.5 | 13.2 | 12.8 | sparam |
| Best code, detector off | 2 to 13 | 7 | 4 | 2 | 11 | sparam |
| Input P1dB, Tx mode (rated at the 1.5 V device limit) | at least 6 dBm | 12.4 | 12.3 | 12.1 | 12.0 | p1db |
| Detector slope at 0 dBm | at least 15 mV/dB | 77.2 | 84.1 | 68.2 | 62.5 | detector |
| Detector error at the first strobe | within 0.3 mV | 0.014 | 0.020 | 0.063 | 0.012 | det_settle |
| Follower ringing after a code step | at most 0.3 mV | 0.084 | 0.148 | 0.017 | 0.018 | det_settle |
| Comparator offset, 3 sigma of 30 samples | within 3 mV | -1.95 to 2.06 | | | | comparator |
| Hold step, 30 mismatch samples | at least 3 mV | 4.03 to 6.53 | | | | thold_mismatch |
| Trim circuitry current outside trim, 85 C, 12 dBm at TX | at most 10 uA | 2.68 | 2.26 | 2.26 | 3.84 | standby |
| Trimmed code above best, no offset | at most 0.3 dB | 0.046 | | | | trim |
| Trimmed code above best, offset of -3 and +3 mV | at most 0.3 dB | 0.046 | 0.007 | 0.000 | 0.001 to 0.074 | trim |
| Trimmed code above best, L4 at 0.76 | at most 0.15 dB | 0.041 | | | | trim |
| Code 0 above best, L4 at 0.76 | at least 0.2 dB | 0.232 | | | | trim |
| Tx loss at the mid code, before trim | reported | 1.680 | 1.752 | 1.869 | 1.710 | trim |
| Searched code (best code with the detector on) | | 0 (7) | 0 (2) | 0 (0) | 9 or 0 (10) | trim |
| Trim-mode supply current | at most 1.0 mA | 0.403 | | | | trimcur |
| Logic bench failures, reset unknowns, power-up failures | 0 | 0, 0, 0 | | | | logic |

At the nominal inductors every code lies within 0.1 dB of the best, so the search keeps code 0 in most runs and still meets its rows. With L4 detuned to 0.76 of its value, code 0 lies 0.23 dB above the best code 15, and the search stops at code 9, 0.041 dB above it. One trim run takes 890 to 950 CPU seconds in that run. The planted fault (the M4 gate driver fed from mode) fails the isolation row. The model and the three flow rows have no bench yet, and signoff/pending lists them with every other open item.

## Commands

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice with OSDI, Icarus Verilog, Verilator, Yosys with its built-in read_slang, Python 3 with scikit-rf and pytest, and `signoff`, the project's sign-off tool.

Trim the macro at the typical corner and print the found code and the loss of every code:

    make trim

Run the tests of the measurement scripts and the logic:

    make test

`make build` synthesises the trim logic to sg13g2 cells, writes its transistor netlist and compiles its co-simulation image, and both targets above call it. flow/logic_spice.py writes that netlist, because Yosys's own write_spice gives the kit's cells no supply pins, while their SPICE subcircuits end with VDD and VSS. `make plots` runs the sparam bench at the four corners and redraws doc/plots/sparam_codes.png from them. `make crossings` runs the shortest bench of each block at the crossings of the specification's ranges (fast and hot at 1.08 V, slow transistors with bcs passives, fast with wcs, the inductors 5% low and high, and the detector 3 dB low at slow_cold) and writes doc/crossings.rst. `make inverted-sense` runs the detuned trim case on a copy whose search has its comparison inverted. These two take about 20 and 15 minutes and are not part of CI. `make signoff` runs every check of `signoff run signoff/pohtrimswitch.toml`. Only a last line of `SIGNOFF PASS` from that command means the macro is signed off; `SIGNOFF OPEN` means that every failing item is listed in signoff/pending with its reason. CI (.ci/run) installs what it needs, builds, runs the tests and the whole sign-off, and prints signoff/pending.

Bench parameters that a row or a corner can set (the comparator offset vos, the inductor tolerances ltol and l4tol, the detector's tone power detector_dbm) take their defaults from benches/defaults.sp, which the configuration includes. A deck never sets them itself, because its own `.param` line would override the row's value.

## Documents

- doc/datasheet.rst: pins, operation, the trim sequence and the measured figures
- doc/design_review.rst: the failing cases found by review, their fixes and the runs that cover them
- doc/design_notes.rst: design failures met so far, with cause and fix
- doc/crossings.rst: every figure of the crossing runs against its limit, generated by benches/crossings_table.py (`make crossings`)
- doc/plots/sparam_codes.png: Tx loss and ANT return loss of every bank code at the four corners, drawn by benches/plot_sparam.py (`make plots`)
