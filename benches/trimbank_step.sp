Trim bank capacitance step per LSB at 60 GHz

* Supplies and the off-island mid rail
VDD vdd 0 dc {vdd}
VMID vmid 0 dc {vdd/2}

* One bank for each code: 0, 15 and each single bit
* An on bit has k at vdd and n at 0, an off bit k at 0 and n at the mid rail, as the drivers give.
VA0 a0 0 dc 0 ac 1
XB0 a0 0 0 0 0 vmid vmid vmid vmid 0 trimbank
VA15 a15 0 dc 0 ac 1
XB15 a15 vdd vdd vdd vdd 0 0 0 0 0 trimbank
VA1 a1 0 dc 0 ac 1
XB1 a1 vdd 0 0 0 0 vmid vmid vmid 0 trimbank
VA2 a2 0 dc 0 ac 1
XB2 a2 0 vdd 0 0 vmid 0 vmid vmid 0 trimbank
VA4 a4 0 dc 0 ac 1
XB4 a4 0 0 vdd 0 vmid vmid 0 vmid 0 trimbank
VA8 a8 0 dc 0 ac 1
XB8 a8 0 0 0 vdd vmid vmid vmid 0 0 trimbank

.control
set num_threads=1
ac lin 1 60e9 60e9

* Capacitance at ANT from the source currents
let omega = 2*pi*60e9
let c0 = -imag(i(va0))/omega*1e15
let c15 = -imag(i(va15))/omega*1e15
let c1 = -imag(i(va1))/omega*1e15
let c2 = -imag(i(va2))/omega*1e15
let c4 = -imag(i(va4))/omega*1e15
let c8 = -imag(i(va8))/omega*1e15
let step = (c15 - c0)/15

* Bit weights against 1:2:4:8 of the step
let e1 = abs((c1 - c0)/step - 1)
let e2 = abs((c2 - c0)/(2*step) - 1)
let e4 = abs((c4 - c0)/(4*step) - 1)
let e8 = abs((c8 - c0)/(8*step) - 1)
let worst = e1
if e2 > worst
  let worst = e2
end
if e4 > worst
  let worst = e4
end
if e8 > worst
  let worst = e8
end
let weight_pct = worst*100

* Figures
echo "c0_ff = $&c0"
echo "c15_ff = $&c15"
echo "step_ff = $&step"
echo "weight_err_pct = $&weight_pct"

* Report the CPU time of the run
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
