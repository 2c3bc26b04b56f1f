// Test corner: the switch network is a plain wire from TX to ANT

package pohtrimswitch_corner;

    // DC blocks are shorts, every shunt branch is open, and L4 of 1 H keeps the RX arm off antn
    localparam real DC_PLUS_ARM_R = 0.0, DC_PLUS_ARM_L = 0.0, DC_PLUS_ARM_C = 0.0;
    localparam real DC_SUBSTRATE_R = 1e15, DC_SUBSTRATE_L = 0.0, DC_SUBSTRATE_C = 0.0;
    localparam real DC_MINUS_ARM_R = 0.0, DC_MINUS_ARM_L = 0.0, DC_MINUS_ARM_C = 0.0;
    localparam real TX_M3_R = 1e15, TX_M3_L = 0.0, TX_M3_C = 0.0;
    localparam real TX_M4_R = 1e15, TX_M4_L = 0.0, TX_M4_C = 0.0;
    localparam real TX_RET_R = 1e15, TX_RET_L = 0.0, TX_RET_C = 0.0;
    localparam real TX_NODE_TX_R = 1e15, TX_NODE_TX_L = 0.0, TX_NODE_TX_C = 0.0;
    localparam real TX_NODE_ANT_R = 1e15, TX_NODE_ANT_L = 0.0, TX_NODE_ANT_C = 0.0;
    localparam real TX_NODE_RX_R = 1e15, TX_NODE_RX_L = 0.0, TX_NODE_RX_C = 0.0;
    localparam real TX_NODE_BRN_R = 1e15, TX_NODE_BRN_L = 0.0, TX_NODE_BRN_C = 0.0;
    localparam real TX_NODE_ANTN_R = 1e15, TX_NODE_ANTN_L = 0.0, TX_NODE_ANTN_C = 0.0;
    localparam real RX_M3_R = 1e15, RX_M3_L = 0.0, RX_M3_C = 0.0;
    localparam real RX_M4_R = 1e15, RX_M4_L = 0.0, RX_M4_C = 0.0;
    localparam real RX_RET_R = 1e15, RX_RET_L = 0.0, RX_RET_C = 0.0;
    localparam real RX_NODE_TX_R = 1e15, RX_NODE_TX_L = 0.0, RX_NODE_TX_C = 0.0;
    localparam real RX_NODE_ANT_R = 1e15, RX_NODE_ANT_L = 0.0, RX_NODE_ANT_C = 0.0;
    localparam real RX_NODE_RX_R = 1e15, RX_NODE_RX_L = 0.0, RX_NODE_RX_C = 0.0;
    localparam real RX_NODE_BRN_R = 1e15, RX_NODE_BRN_L = 0.0, RX_NODE_BRN_C = 0.0;
    localparam real RX_NODE_ANTN_R = 1e15, RX_NODE_ANTN_L = 0.0, RX_NODE_ANTN_C = 0.0;
    localparam real UNIT_ON_R = 1e15, UNIT_ON_L = 0.0, UNIT_ON_C = 0.0;
    localparam real UNIT_OFF_R = 1e15, UNIT_OFF_L = 0.0, UNIT_OFF_C = 0.0;
    localparam real DET_ON_R = 1e15, DET_ON_L = 0.0, DET_ON_C = 0.0;
    localparam real DET_OFF_R = 1e15, DET_OFF_L = 0.0, DET_OFF_C = 0.0;
    localparam real L3 = 0.0, L4 = 1.0, L5 = 0.0, IND_Q = 15.0, IND_CPAR = 0.0;
    localparam real WIRE_TX_L = 0.0, WIRE_TX_R = 0.0, WIRE_RX_L = 0.0, WIRE_RX_R = 0.0;
    localparam real DET_K0 = 0.1, DET_K1 = 2.0, DET_K2 = -0.5, DET_K3 = 4.0, HOLD_STEP = 0.006;
    localparam real DET_AMPLITUDE_MIN = 0.0, DET_AMPLITUDE_MAX = 1.0;

endpackage
