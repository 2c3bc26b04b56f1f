* Wiring estimates of swcore

.param wire_tx_l=9.0810e-12 wire_tx_r=1.3915e-01
.param wire_rx_l=1.5000e-11 wire_rx_r=0.212ohm
