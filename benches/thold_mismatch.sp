Designed hold step under mismatch, one slot after code 0 is taken

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param shift=0
.include $ROOT/benches/thold_chain.inc

.control
set num_threads=1
save v(hold) v(det)
tran 1p 52.5n 0 $&step_ctl

* Held minus live level just before code 1 is strobed, at code 0's live level
meas tran held avg v(hold) from=52.3n to=52.5n
meas tran live avg v(det) from=52.3n to=52.5n
let step_mv = (held - live)*1000
echo "step_mv = $&step_mv"

* Report the CPU time of the run
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
