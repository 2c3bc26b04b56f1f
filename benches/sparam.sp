Three-port S-parameters of the front end, both modes, all 16 bank codes, 57 to 66 GHz

.include $ROOT/spice/afe.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Front end with the trim circuitry off
XAFE tx ant rx mode bank0 bank1 bank2 bank3 trim_en take clk det hold vdd vdd_trim 0 afe ltol={ltol} l4tol={l4tol}
VDD vdd 0 dc {vdd}
VDDT vdd_trim 0 dc {vdd}
RENOFF trim_en 0 1k
RTAKEOFF take 0 1k
RCLKOFF clk 0 50

* Operating point start
* From zero, Newton cannot cross the buffer and driver chains of a control pin that is high, and ngspice
* fell back to gmin stepping. Each operating point is first solved with every control pin low and det at
* its clamp level, and then released to the levels set below.
.nodeset v(mode)=0 v(bank0)=0 v(bank1)=0 v(bank2)=0 v(bank3)=0 v(det)=0

* Inductor totals between the core's pins and the port trunks, read at the operating point
VL3T l3_total 0 dc {1e12*l3_lumped*ltol}
VL4T l4_total 0 dc {1e12*l4_lumped*ltol*l4tol}
VL5T l5_total 0 dc {1e12*l5_lumped*ltol}
VWTX wire_tx 0 dc {1e12*wire_tx_l*ltol*wtol}
VWRX wire_rx 0 dc {1e12*wire_rx_l*ltol*wtol}

* Supply reference for the control levels
VREF vref 0 dc {vdd}
RREF vref 0 10k

* Mode and bank code pins, set per mode and code below
VMODE mode_src 0 dc 0
VBANK0 bank0_src 0 dc 0
VBANK1 bank1_src 0 dc 0
VBANK2 bank2_src 0 dc 0
VBANK3 bank3_src 0 dc 0
RMODE mode_src mode 1k
RBANK0 bank0_src bank0 1k
RBANK1 bank1_src bank1 1k
RBANK2 bank2_src bank2 1k
RBANK3 bank3_src bank3 1k

* Ports
VP1 tx 0 dc 0 ac 1 portnum 1 z0 50
VP2 ant 0 dc 0 ac 1 portnum 2 z0 50
VP3 rx 0 dc 0 ac 1 portnum 3 z0 50

.control
* Read the supply
op
let vsup = v(vref)
set vsup = "$&vsup"
echo "control level $vsup V"
foreach total l3_total l4_total l5_total wire_tx wire_rx
  let henry = v($total)
  echo "{$total}_ph = $&henry"
end

foreach mode tx rx
  * Set the switch states
  if $mode = tx
    alter VMODE dc = $vsup
  else
    alter VMODE dc = 0
  end

  foreach b3 0 1
    foreach b2 0 1
      foreach b1 0 1
        foreach b0 0 1
          * Set the bank code
          if $b0 = 1
            alter VBANK0 dc = $vsup
          else
            alter VBANK0 dc = 0
          end
          if $b1 = 1
            alter VBANK1 dc = $vsup
          else
            alter VBANK1 dc = 0
          end
          if $b2 = 1
            alter VBANK2 dc = $vsup
          else
            alter VBANK2 dc = 0
          end
          if $b3 = 1
            alter VBANK3 dc = $vsup
          else
            alter VBANK3 dc = 0
          end

          * Sweep and write the nine S-parameters
          sp lin 19 57g 66g
          set wr_singlescale
          wrdata sparam_{$mode}_{$b3}{$b2}{$b1}{$b0}.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
          echo "wrote sparam_{$mode}_{$b3}{$b2}{$b1}{$b0}.txt"
        end
      end
    end
  end
end

* Report the CPU time of the run
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
