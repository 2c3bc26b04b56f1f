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

All figures are schematic figures with estimated wire loads, from the signoff run in CI on 2026-12-23, which repeated the values of the `signoff sim` runs of 2026-12-22 (typ is tt, 1.2 V, 27 C; slow_cold ss, 1.08 V, -40 C; slow_hot ss, 1.08 V, 85 C; fast_hot ff, 1.32 V, 85 C). The RF rows are the worst over every code within 0.3 dB of the best Tx loss.

| Row | Limit | typ | slow_cold | slow_hot | fast_hot | Bench |
|---|---|---|---|---|---|---|
| Tx insertion loss at 60 GHz | at most 4.0 dB | 1.74 | 1.91 | 2.05 | 1.75 | sparam |
| Rx insertion loss at 60 GHz | at most 3.5 dB | 2.14 | 2.34 | 2.50 | 2.09 | sparam |
| Isolation, 57 to 66 GHz | at least 18 dB | 26.5 | 25.5 | 24.2 | 26.2 | sparam |
| ANT return loss, Tx, 58 to 64 GHz | at least 10 dB | 10.8 | 11.2 | 11.1 | 10.4 | sparam |
| ANT return loss, Rx, 58 to 64 GHz | at least 10 dB | 13.1 | 13.4 | 13.1 | 12.6 | sparam |
| Best code | | 7 | 3 | 1 | 10 | sparam |
| Input P1dB, Tx mode (rated at the 1.5 V device limit) | at least 6 dBm | 12.3 | 12.4 | 12.2 | 12.1 | p1db |
| Detector slope at 0 dBm | at least 15 mV/dB | 76.1 | 81.0 | 67.9 | 61.6 | detector |
| Comparator offset, 3 sigma of 30 samples | within 3 mV | -1.95 to 2.06 | | | | comparator |
| Trim circuitry current outside trim, 85 C | at most 10 uA | 5.37 | 4.18 | 4.18 | 8.26 | standby |
| Trimmed code above best, no offset | at most 0.3 dB | 0.028 | | | | trim |
| Trimmed code above best, offset of -3 and +3 mV | at most 0.3 dB | 0.028 | -0.017 | -0.017 | 0.067 | trim |
| Tx loss at the mid code, before trim | reported | 1.654 | 1.734 | 1.846 | 1.676 | trim |
| Searched code (best code with the detector on) | | 0 (6) | 0 (2) | 0 (0) | 0 (7) | trim |
| Trim-mode supply current | at most 1.0 mA | 0.386 | | | | trimcur |
| Logic bench failures, reset unknowns, power-up failures | 0 | 0, 0, 0 | | | | logic |

The search kept code 0 in every whole-circuit run. Code 0 is at most 0.07 dB worse than the best code at any corner, less than the designed hold step of about 0.08 dB, so no later code was taken. The trim rows are met, but the search does not yet improve on code 0 (datasheet, Measured figures).

The comparator row is sampled at typ only, and the trim-current row is judged at typ only, as the specification sets them. The model agreement and the three flow rows have no bench yet, and signoff/pending lists them with every other open item.

## Commands

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice with OSDI, Icarus Verilog, Verilator, Yosys with its built-in read_slang, Python 3 with scikit-rf and pytest, and `signoff`, the project's sign-off tool.

Trim the macro at the typical corner and print the found code and the loss of every code:

    make trim

Run the tests of the measurement scripts and the logic:

    make test

`make build` synthesises the trim logic to sg13g2 cells, writes its transistor netlist and compiles its co-simulation image, and both targets above call it. `make plots` runs the sparam bench at the four corners and redraws doc/plots/sparam_codes.png from them. `make signoff` runs every check of `signoff run signoff/pohtrimswitch.toml`. Only a last line of `SIGNOFF PASS` from that command means the macro is signed off; `SIGNOFF OPEN` means that every failing item is listed in signoff/pending with its reason. CI (.ci/run) installs what it needs, builds, runs the tests and the whole sign-off, and prints signoff/pending.

## Documents

- doc/datasheet.rst: pins, operation, the trim sequence and the measured figures
- doc/design_review.rst: the failing cases found by review, their fixes and the runs that cover them
- doc/design_notes.rst: design failures met so far, with cause and fix
- doc/plots/sparam_codes.png: Tx loss and ANT return loss of every bank code at the four corners, drawn by benches/plot_sparam.py (`make plots`)
