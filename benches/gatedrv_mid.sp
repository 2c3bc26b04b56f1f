Gate driver mid rail in Tx mode at code 0

* Supplies
VDD vdd 0 {vdd}

* Mode and bank bits from the logic through 1 kohm
VMODE mode_src 0 {vdd}
RMODE mode_src mode 1k
VBANK0 bank0_src 0 0
VBANK1 bank1_src 0 0
VBANK2 bank2_src 0 0
VBANK3 bank3_src 0 0
RBANK0 bank0_src bank0 1k
RBANK1 bank1_src bank1 1k
RBANK2 bank2_src bank2 1k
RBANK3 bank3_src bank3 1k

* Driver under test
* Its outputs feed rhigh gate and island resistors, which carry no DC current, so they are left open.
XDUT mode bank0 bank1 bank2 bank3 g3 b3 g4 b4 k0 k1 k2 k3 n0 n1 n2 n3 vdd 0 gatedrv

.control
set num_threads=1
save v(xdut.vmid) v(vdd) i(vdd)
op

* Mid rail and supply current
let vmid_ratio = v(xdut.vmid)/v(vdd)
let vmid_mv = v(xdut.vmid)*1000
let idd_ua = -i(vdd)*1e6
echo "vmid_ratio = $&vmid_ratio"
echo "vmid_mv = $&vmid_mv"
echo "idd_ua = $&idd_ua"

* Report the CPU time of the run
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
