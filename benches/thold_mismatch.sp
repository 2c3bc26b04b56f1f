Designed hold step under mismatch, hold edge on time

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param shift=0
.include $ROOT/benches/thold_chain.inc

.control
set num_threads=1
tran 0.5p 24.5n 0 0.5p
meas tran held avg v(hold) from=24.3n to=24.5n
meas tran live avg v(det) from=24.3n to=24.5n
let step_mv = (held - live)*1000
echo "step_mv = $&step_mv"
.endc
.end
