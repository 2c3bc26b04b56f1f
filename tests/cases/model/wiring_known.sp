* Wiring estimates of swcore
* tx: txn trunk, TopMetal2, 19.68 um by 4.00 um, 9.08 pH, 139.2 mohm
* rx: rxn trunk, TopMetal2, 30.00 um by 4.00 um, 15.00 pH, 212.0 mohm

.param wire_tx_l=9.0810e-12 wire_tx_r=1.3915e-01
.param wire_rx_l=1.5000e-11 wire_rx_r=2.1200e-01
