* Switch, trim bank and trim front end

.subckt afe tx ant rx mode bank0 bank1 bank2 bank3 trim_en take clk det hold vdd vdd_trim vss ltol=1 l4tol=1
* Switch core and inductors
XCORE tx ant rx antn txn brn rxn l5n g3 b3 g4 b4 vss swcore
XL3 txn brn vss ind_q15 l=133p tol={ltol}
XL4 antn rxn vss ind_q15 l=126p tol={ltol*l4tol}
XL5 rxn l5n vss ind_q15 l=100p tol={ltol}

* Trim bank and drivers
XBANK antn k0 k1 k2 k3 n0 n1 n2 n3 vss trimbank
XDRV mode code0 code1 code2 code3 g3 b3 g4 b4 k0 k1 k2 k3 n0 n1 n2 n3 vdd vss gatedrv

* Logic outputs into the switch domain
XBUF0 code0 bank0 vdd vss sg13g2_buf_1
XBUF1 code1 bank1 vdd vss sg13g2_buf_1
XBUF2 code2 bank2 vdd vss sg13g2_buf_1
XBUF3 code3 bank3 vdd vss sg13g2_buf_1

* Detector and track-and-hold
XBUFEN en trim_en vdd_trim vss sg13g2_buf_1
XBUFTK take_buf take vdd_trim vss sg13g2_buf_1
XPRE pre_buf en vdd_trim vss sg13g2_inv_1     ; hold node preset whenever trim is off
XDET antn det en vdd_trim vss envdet
XTH det hold take_buf clk pre_buf vdd_trim vss trackhold
.ends
