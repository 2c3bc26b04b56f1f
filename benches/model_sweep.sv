// Model figures of every bank code

`timescale 1ns / 1ps

module model_sweep;

    logic       mode = 1'b1;
    logic [3:0] code = 4'd0;
    logic       trim_en = 1'b0;
    logic       take = 1'b0;
    logic       clk = 1'b0;
    logic       ph = 1'b0;
    real        tx_dbm = 0.0;
    real        tx_il_db, rx_il_db, ant_rl_db, antn_v, det_v, hold_v;
    logic       cmp;

    pohtrimswitch_switch switch_network (.*);
    pohtrimswitch_trim trim_chain (.*);

    // Print each code's figures, the detector level at 0 dBm with the detector enabled
    initial begin
        #1;
        for (int k = 0; k < 16; k++)
            $display("code %0d tx_il_db %0.6f rx_il_db %0.6f ant_rl_tx_db %0.4f ant_rl_rx_db %0.4f det_v %0.6f",
                     k, switch_network.tx_il_db_of(k, 1'b0), switch_network.rx_il_db_of(k),
                     switch_network.ant_rl_tx_db_of(k), switch_network.ant_rl_rx_db_of(k),
                     trim_chain.level_of(switch_network.antn_v_of(k, 1'b1, 0.0)));
        $finish;
    end

endmodule
