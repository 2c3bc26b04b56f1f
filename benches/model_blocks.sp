* Block runs for the model: switch core, bank, detector input and inductor as one multi-port

* The switch core's eight pins are S-parameter ports. The bank, the detector input and the inductor
* are driven by plain AC sources and read from their currents, because ngspice stalls while it sets
* up an sp analysis of ten ports or more.
.param txmode=1 bankon={1-txmode} deten={1-txmode}

* Supplies and control levels
VDD vdd 0 {vdd}
VG3 g3 0 {(1-txmode)*vdd}
VB3 b3 0 {txmode*vdd/2}
VG4 g4 0 {txmode*vdd}
VB4 b4 0 {(1-txmode)*vdd/2}
VK k 0 {bankon*vdd}
VN n 0 {(1-bankon)*vdd/2}
VEN en 0 {deten*vdd}

* Switch core, each pin a port at its island's bias
XCORE tx ant rx antn txn brn rxn l5n g3 b3 g4 b4 0 swcore
VP1 tx 0 dc 0 ac 1 portnum 1 z0 50
VP2 ant 0 dc 0 ac 1 portnum 2 z0 50
VP3 rx 0 dc 0 ac 1 portnum 3 z0 50
VP4 antn 0 dc {(1-txmode)*vdd/2} ac 1 portnum 4 z0 50
VP5 txn 0 dc {txmode*vdd/2} ac 1 portnum 5 z0 50
VP6 brn 0 dc {txmode*vdd/2} ac 1 portnum 6 z0 50
VP7 rxn 0 dc {(1-txmode)*vdd/2} ac 1 portnum 7 z0 50
VP8 l5n 0 dc {(1-txmode)*vdd/2} ac 1 portnum 8 z0 50

* Bank, all units on or all off
XBANK bank k k k k n n n n 0 trimbank
VBANK bank 0 dc 0 ac 1

* Detector input, loaded by its hold stage
XDET det_in det en vdd 0 envdet
CDET det 0 1p
VDETIN det_in 0 dc 0 ac 1

* DC block alone, one copy driven at each plate with the other plate shorted
XDCP dcp_plus dcp_minus 0 cap_rfcmim w=22u l=22u wfeed=20u
VDCPP dcp_plus 0 dc 0 ac 1
VDCPM dcp_minus 0 dc 0 ac 0
XDCM dcm_plus dcm_minus 0 cap_rfcmim w=22u l=22u wfeed=20u
VDCMP dcm_plus 0 dc 0 ac 0
VDCMM dcm_minus 0 dc 0 ac 1

* Inductor of 100 pH, driven at one end and shorted at the other
XIND ind_a ind_b 0 ind_q15 l=100p
VINDA ind_a 0 dc 0 ac 1
VINDB ind_b 0 dc 0 ac 0

.control
* Tx mode with the bank off and the detector disabled, then Rx mode with the bank on and the detector enabled
foreach txmode 1 0
  if $txmode = 1
    set state = tx
  else
    set state = rx
  end
  alterparam txmode=$txmode
  reset
  sp lin 4 57g 66g
  set wr_singlescale
  wrdata model_blocks_{$state}.txt S_1_1 S_1_2 S_1_3 S_1_4 S_1_5 S_1_6 S_1_7 S_1_8 S_2_1 S_2_2 S_2_3 S_2_4 S_2_5 S_2_6 S_2_7 S_2_8 S_3_1 S_3_2 S_3_3 S_3_4 S_3_5 S_3_6 S_3_7 S_3_8 S_4_1 S_4_2 S_4_3 S_4_4 S_4_5 S_4_6 S_4_7 S_4_8 S_5_1 S_5_2 S_5_3 S_5_4 S_5_5 S_5_6 S_5_7 S_5_8 S_6_1 S_6_2 S_6_3 S_6_4 S_6_5 S_6_6 S_6_7 S_6_8 S_7_1 S_7_2 S_7_3 S_7_4 S_7_5 S_7_6 S_7_7 S_7_8 S_8_1 S_8_2 S_8_3 S_8_4 S_8_5 S_8_6 S_8_7 S_8_8
  ac lin 4 57g 66g
  wrdata model_parts_{$state}.txt i(VBANK) i(VDETIN) i(VINDA) i(VINDB) i(VDCPP) i(VDCPM) i(VDCMP) i(VDCMM)
  echo "wrote model_blocks_{$state}.txt and model_parts_{$state}.txt"
end
.endc
