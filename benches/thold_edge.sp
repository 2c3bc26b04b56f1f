Held minus live level one slot after code 0 is taken, hold edge shifted against the comparator clock

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param shift=0
.include $ROOT/benches/thold_chain.inc

.control
set num_threads=1
save v(hold) v(det)

* Hold edge 300 ps early, on time and 300 ps late
alterparam shift = -300p
reset
tran 1p 52.5n 0 $&step_ctl
meas tran held avg v(hold) from=52.3n to=52.5n
meas tran live avg v(det) from=52.3n to=52.5n
let step_mv_early = (held - live)*1000
echo "step_mv_early = $&step_mv_early"

alterparam shift = 0
reset
tran 1p 52.5n 0 $&step_ctl
meas tran held avg v(hold) from=52.3n to=52.5n
meas tran live avg v(det) from=52.3n to=52.5n
let step_mv_nominal = (held - live)*1000
echo "step_mv_nominal = $&step_mv_nominal"

alterparam shift = 300p
reset
tran 1p 52.5n 0 $&step_ctl
meas tran held avg v(hold) from=52.3n to=52.5n
meas tran live avg v(det) from=52.3n to=52.5n
let step_mv_late = (held - live)*1000
echo "step_mv_late = $&step_mv_late"

* Report the CPU time of the run
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
