M3 off capacitance at 60 GHz on swcore

* Tx mode bias: M3 off with its islands at the mid rail, M4 on
VSS vss 0 0
VG3 g3 0 0
VB3 b3 0 {vdd/2}
VG4 g4 0 {vdd}
VB4 b4 0 0

* Probe at txn, held at the island's own bias
VTXN txn 0 dc {vdd/2} ac 1

* TX pad open, so that XCTX adds only its plate parasitics; the ANT side of the branch grounded
RTX tx 0 1g
VBRN brn 0 0
VANTN antn 0 0
RANT ant 0 1g
RRX rx 0 1g
RL5N l5n 0 1g
RRXN rxn 0 1g

XDUT tx ant rx antn txn brn rxn l5n g3 b3 g4 b4 vss swcore

.control
set num_threads=1
ac lin 1 60e9 60e9
let m3_coff_ff = -imag(i(VTXN))/(2*pi*60e9)*1e15
let m3_goff_us = -real(i(VTXN))*1e6
echo "m3_coff_ff = $&m3_coff_ff"
echo "m3_goff_us = $&m3_goff_us"

* Report the CPU time of the run
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
