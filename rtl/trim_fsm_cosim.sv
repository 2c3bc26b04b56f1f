// Trim state machine for d_cosim

`timescale 1ns / 1ps

module trim_fsm_cosim (
    input  logic [8:0]  pins_in,    // clk reset trim_start mode fuse_code[3:0] cmp
    output logic [11:0] pins_out    // bank_code[3:0] trim_done code[3:0] trim_en ph take
);

    // Keep one vector each way because the co-simulation shims reorder separate ports
    trim_fsm logic_core (
        .clk        (pins_in[8]),
        .reset      (pins_in[7]),
        .trim_start (pins_in[6]),
        .mode       (pins_in[5]),
        .fuse_code  (pins_in[4:1]),
        .cmp        (pins_in[0]),
        .bank_code  (pins_out[11:8]),
        .trim_done  (pins_out[7]),
        .code       (pins_out[6:3]),
        .trim_en    (pins_out[2]),
        .ph         (pins_out[1]),
        .take       (pins_out[0])
    );

endmodule
