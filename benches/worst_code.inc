* Worst choosable bank code

* The including deck drives TX through 50 ohm from VTX (ac 1), loads ANT with 50 ohm, sets the
* bank through VBANK0 to VBANK3 and defines vdd_ctl by .csparam. This leaves the bank at the code of
* highest Tx loss among the codes within 0.3 dB of the lowest, and that code in worst_code.
.control
* Level of one bit of a code on a supply
define bitlevel(number, place, supply) supply*(floor(number/2^place) - 2*floor(number/2^(place+1)))

* Take the Tx loss of every code at 60 GHz
set code_losses = ( )
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = bitlevel($code, 0, vdd_ctl)
  let level1 = bitlevel($code, 1, vdd_ctl)
  let level2 = bitlevel($code, 2, vdd_ctl)
  let level3 = bitlevel($code, 3, vdd_ctl)
  alter VBANK0 dc = $&level0
  alter VBANK1 dc = $&level1
  alter VBANK2 dc = $&level2
  alter VBANK3 dc = $&level3
  ac lin 1 60e9 60e9
  let tx_loss = -20*log10(2*mag(v(ant)))
  set code_losses = ( $code_losses $&tx_loss )
end

* Pick the worst code within 0.3 dB of the best
let best_loss = 1e9
foreach loss $code_losses
  if $loss < best_loss
    let best_loss = $loss
  end
end
let worst_code = -1
let worst_loss = -1e9
let code = 0
foreach loss $code_losses
  if ($loss <= best_loss + 0.3) & ($loss > worst_loss)
    let worst_loss = $loss
    let worst_code = code
  end
  let code = code + 1
end
echo "code losses at 60 GHz: $code_losses"
echo "worst_code = $&worst_code"
echo "worst_code_loss_db = $&worst_loss"

* Set the bank to it
let level0 = bitlevel(worst_code, 0, vdd_ctl)
let level1 = bitlevel(worst_code, 1, vdd_ctl)
let level2 = bitlevel(worst_code, 2, vdd_ctl)
let level3 = bitlevel(worst_code, 3, vdd_ctl)
alter VBANK0 dc = $&level0
alter VBANK1 dc = $&level1
alter VBANK2 dc = $&level2
alter VBANK3 dc = $&level3
.endc
