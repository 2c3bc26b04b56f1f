Comparator offset, decision time and supply current

.param vcm=0.3

* Supply and inputs, each through the impedance of its driver
VDD vdd 0 {vdd}
VCM cm 0 {vcm}
VP ps 0 {vcm}
VN ns 0 {vcm}
RP ps inp 500
RN ns inn 500
CP inp 0 1p
CN inn 0 1p

* Enable from a logic output
VEN ens 0 {vdd}
REN ens en 1k

* Strobe at 0.5 ns, 50 ps edges, high for 5 ns
VCK cks 0 pulse(0 {vdd} 0.5n 50p 50p 5n 10n)
RCK cks clk 100

XDUT inp inn clk en out outb vdd 0 sacomp
CO out 0 5f
COB outb 0 5f

* Start each run with out low, so that a decision for inp shows as a rising edge
.ic v(out)=0

.control
set num_threads=1
save i(VDD) v(vdd) v(clk) v(out) v(xdut.xp) v(xdut.xn) v(xdut.pap) v(xdut.pan)
op
set supply = "$&v(vdd)"
let level = $supply/2
set half = "$&level"
let level = 0.8*$supply
set valid = "$&level"

* Supply current, enabled and disabled, strobe low
tran 10p 0.45n 0 10p
meas tran idd_en avg i(VDD) from=0.2n to=0.45n
let idd_en_ua = -idd_en*1e6
echo "idd_en_ua = $&idd_en_ua"
alter VEN dc = 0
tran 10p 0.45n 0 10p
meas tran idd_off avg i(VDD) from=0.2n to=0.45n
let idd_off_ua = -idd_off*1e6
echo "idd_off_ua = $&idd_off_ua"
alter VEN dc = $supply

* Find the preamplifier's zero at DC, where the first search starts
let plus = 0.3 + 0.25m
let minus = 0.3 - 0.25m
alter VP dc = $&plus
alter VN dc = $&minus
op
let split_plus = v(xdut.pap) - v(xdut.pan)
set split_plus = "$&split_plus"
let plus = 0.3 - 0.25m
let minus = 0.3 + 0.25m
alter VP dc = $&plus
alter VN dc = $&minus
op
let split_minus = v(xdut.pap) - v(xdut.pan)
let zero = 0.5m*(split_minus + $split_plus)/(split_minus - $split_plus)
let grid = ceil((zero + 0.025)*1024/0.05)
let grid = grid*(grid ge 1)*(grid le 1023) + (grid lt 1) + 1023*(grid gt 1023)
set next = "$&grid"

* Offset and decision time at three input levels
* The offset is the step of the 48.8 uV grid, the points that a bisection of +-25 mV tests, where
* the decision turns from low to high. Each search starts at the offset found before it, widens in
* doubling steps until it brackets the turn, then halves the bracket. A comparator whose decision
* rises with its input gives the bisection's offset in about a third of its transients.
* A grid point left undecided at the end of the strobe lies within microvolts of the offset, so it
* counts as a low decision. The checks 5 mV either side still fail a comparator that never decides.
foreach common 0.3 0.05 0.6
  set low = 0
  set high = 1024
  set step = 0
  while $high - $low > 1
    let middle = -0.025 + $next*0.05/1024
    let plus = $common + middle/2
    let minus = $common - middle/2
    alter VP dc = $&plus
    alter VN dc = $&minus
    tran 20p 5.5n 0 20p
    meas tran xp find v(xdut.xp) at=5.5n
    meas tran xn find v(xdut.xn) at=5.5n
    meas tran decision find v(out) at=5.5n
    let high_side = (xn - xp gt $valid) & (decision gt $half)
    if high_side
      set high = $next
    else
      set low = $next
    end

    * Widen while the decisions keep their side, then halve
    if $step = 0
      let widen = 1 - 2*high_side
    else
      let widen = 2*$step
    end
    let turned = ((widen lt 0) & (high_side eq 0)) | ((widen gt 0) & high_side)
    let grid = $next + widen
    if turned | ($step = 1024) | (grid <= $low) | (grid >= $high)
      let grid = floor(($low + $high)/2)
      let widen = 1024
    end
    set next = "$&grid"
    set step = "$&widen"
  end
  let level = -0.025 + ($low + 0.5)*0.05/1024
  set offset = "$&level"
  if abs($offset) > 0.0249
    echo "comparator: offset outside +-25 mV at $common V"
    quit 1
  end
  set next = $high

  * Clear decisions 5 mV either side
  foreach side 1 -1
    let plus = $common + ($offset + $side*5m)/2
    let minus = $common - ($offset + $side*5m)/2
    alter VP dc = $&plus
    alter VN dc = $&minus
    tran 20p 5.5n 0 20p
    meas tran xp find v(xdut.xp) at=5.5n
    meas tran xn find v(xdut.xn) at=5.5n
    meas tran decision find v(out) at=5.5n
    let swing = $side*(xn - xp)
    let level = $side*(decision - $half)
    if (swing < $valid) | (level < 0.4*$supply)
      echo "comparator: no valid decision 5 mV from the offset at $common V, side $side"
      quit 1
    end
  end

  * Decision time 1 mV above the offset, strobe edge to out
  let plus = $common + ($offset + 1m)/2
  let minus = $common - ($offset + 1m)/2
  alter VP dc = $&plus
  alter VN dc = $&minus
  tran 20p 5.5n 0 20p
  let tdecide = -1
  meas tran tstrobe when v(clk)=$half rise=1
  meas tran tdecide when v(out)=$half rise=1
  if tdecide < tstrobe
    echo "comparator: no decision 1 mV above the offset at $common V"
    quit 1
  end
  let offset_mv = $offset*1000
  let decide_ns = (tdecide - tstrobe)*1e9
  if $common = 0.3
    echo "offset_mv = $&offset_mv"
    echo "decide_ns = $&decide_ns"
  end
  if $common = 0.05
    echo "offset_mv_cm_low = $&offset_mv"
    echo "decide_ns_cm_low = $&decide_ns"
  end
  if $common = 0.6
    echo "offset_mv_cm_high = $&offset_mv"
    echo "decide_ns_cm_high = $&decide_ns"
  end
end

* Report the CPU time of the run
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
