* Switch, trim bank and trim front end

* Lumped inductors, each the value between the core's pins
* The model bench reads these lines, and the decks print the totals from them.
.param l3_lumped=133p
.param l4_lumped=126p
.param l5_lumped=100p

.subckt afe tx ant rx mode bank0 bank1 bank2 bank3 trim_en take clk det hold vdd vdd_trim vss ltol=1 l4tol=1
* Switch core and inductors
XCORE tx_core ant rx_core antn txn brn rxn l5n g3 b3 g4 b4 vss swcore
XL3 txn brn vss ind_q15 l={l3_lumped} tol={ltol}
XL4 antn rxn vss ind_q15 l={l4_lumped} tol={ltol*l4tol}
XL5 rxn l5n vss ind_q15 l={l5_lumped} tol={ltol}

* Wiring estimates of the drawn core
* A trunk between a shunt device and its DC block commutes with the block, so its estimate sits at the
* port pin, outside the extracted core. ltol scales them with the inductors, and wtol alone for the crossings.
LWTX tx_core tx_wire {wire_tx_l*ltol*wtol}
RWTX tx_wire tx {wire_tx_r*wtol}
LWRX rx_core rx_wire {wire_rx_l*ltol*wtol}
RWRX rx_wire rx {wire_rx_r*wtol}

* Trim bank and drivers
XBANK antn k0 k1 k2 k3 n0 n1 n2 n3 vss trimbank
* The drivers' first inverters take the logic outputs into the switch domain
XDRV mode bank0 bank1 bank2 bank3 g3 b3 g4 b4 k0 k1 k2 k3 n0 n1 n2 n3 vdd vss gatedrv

* Detector and track-and-hold
XBUFEN en trim_en vdd_trim vss sg13g2_buf_1
XBUFTK take_buf take vdd_trim vss sg13g2_buf_1
XPRE pre_buf en vdd_trim vss sg13g2_inv_1     ; hold node preset whenever trim is off
XDET antn det en vdd_trim vss envdet
XTH det hold take_buf clk pre_buf vdd_trim vss trackhold
.ends
