// pohtrimswitch real-number model

`timescale 1ns / 1ps

`define CORNER_BRANCH(name) branch(pohtrimswitch_corner::name``_R, pohtrimswitch_corner::name``_L, pohtrimswitch_corner::name``_C)

// Switch network at 60 GHz for the present mode and code
module pohtrimswitch_switch
    import pohtrimswitch_model_pkg::*;
(
    input  logic       mode,
    input  logic [3:0] code,
    input  logic       trim_en,
    input  real        tx_dbm,      // tone power available at TX
    output real        tx_il_db,
    output real        rx_il_db,
    output real        ant_rl_db,   // ANT return loss in the present mode
    output real        antn_v       // tone amplitude at antn, Tx mode
);

    // DC blocks, each a T of its plus-plate arm, its substrate network and its minus-plate feed
    branch_t dc_plus_arm, dc_substrate, dc_minus_arm;

    // Switch core, one value a mode
    // m3, m4 and ret are the shunt branches at txn, rxn and l5n with their bypasses and bias
    // resistors, and the node branches hold each node's wiring capacitance to vss.
    branch_t m3 [2], m4 [2], ret [2];
    branch_t node_tx [2], node_ant [2], node_rx [2], node_brn [2], node_antn [2];

    // Bank unit, MIM and switch, and the detector input at antn
    branch_t unit_on, unit_off, det_on, det_off;

    // Inductors, each with half its substrate capacitance at either end
    real l3, l4, l5, q, cpar;
    real ltol = 1.0;
    real l4tol = 1.0;

    // Wiring of the tx and rx trunks, a series R and L between each port pin and Z0
    branch_t wire_tx, wire_rx;

    // Take the corner's values
    initial begin
        dc_plus_arm   = `CORNER_BRANCH(DC_PLUS_ARM);
        dc_substrate  = `CORNER_BRANCH(DC_SUBSTRATE);
        dc_minus_arm  = `CORNER_BRANCH(DC_MINUS_ARM);

        m3[TX]        = `CORNER_BRANCH(TX_M3);
        m4[TX]        = `CORNER_BRANCH(TX_M4);
        ret[TX]       = `CORNER_BRANCH(TX_RET);
        node_tx[TX]   = `CORNER_BRANCH(TX_NODE_TX);
        node_ant[TX]  = `CORNER_BRANCH(TX_NODE_ANT);
        node_rx[TX]   = `CORNER_BRANCH(TX_NODE_RX);
        node_brn[TX]  = `CORNER_BRANCH(TX_NODE_BRN);
        node_antn[TX] = `CORNER_BRANCH(TX_NODE_ANTN);

        m3[RX]        = `CORNER_BRANCH(RX_M3);
        m4[RX]        = `CORNER_BRANCH(RX_M4);
        ret[RX]       = `CORNER_BRANCH(RX_RET);
        node_tx[RX]   = `CORNER_BRANCH(RX_NODE_TX);
        node_ant[RX]  = `CORNER_BRANCH(RX_NODE_ANT);
        node_rx[RX]   = `CORNER_BRANCH(RX_NODE_RX);
        node_brn[RX]  = `CORNER_BRANCH(RX_NODE_BRN);
        node_antn[RX] = `CORNER_BRANCH(RX_NODE_ANTN);

        unit_on  = `CORNER_BRANCH(UNIT_ON);
        unit_off = `CORNER_BRANCH(UNIT_OFF);
        det_on   = `CORNER_BRANCH(DET_ON);
        det_off  = `CORNER_BRANCH(DET_OFF);

        l3   = pohtrimswitch_corner::L3;
        l4   = pohtrimswitch_corner::L4;
        l5   = pohtrimswitch_corner::L5;
        q    = pohtrimswitch_corner::IND_Q;
        cpar = pohtrimswitch_corner::IND_CPAR;

        wire_tx = branch(pohtrimswitch_corner::WIRE_TX_R, pohtrimswitch_corner::WIRE_TX_L, 0.0);
        wire_rx = branch(pohtrimswitch_corner::WIRE_RX_R, pohtrimswitch_corner::WIRE_RX_L, 0.0);

        // Evaluate inputs that were set before time zero, once every process waits
        #0 if ((^{mode, code, trim_en}) !== 1'bx)
            evaluate();
    end

    // Bank
    // Code units of the 15 are on and the rest off, the binary groups being 1, 2, 4 and 8 units.
    function automatic complex_t y_bank(input int units_on, input real f);
        return cadd(cscale(y_branch(unit_on, f), units_on), cscale(y_branch(unit_off, f), 15 - units_on));
    endfunction

    // Inductors through their tolerances
    function automatic complex_t z_l3(input real f);
        return z_inductor(l3 * ltol, q, f);
    endfunction

    function automatic complex_t z_l4(input real f);
        return z_inductor(l4 * ltol * l4tol, q, f);
    endfunction

    function automatic complex_t z_l5(input real f);
        return z_inductor(l5 * ltol, q, f);
    endfunction

    function automatic complex_t y_end(input real f);
        return y_cap(cpar / 2.0, f);
    endfunction

    // Wiring, its inductance scaled by ltol as in the front end
    function automatic complex_t z_wire(input branch_t trunk, input real f);
        return cx(branch_r(trunk), omega(f) * branch_l(trunk) * ltol);
    endfunction

    // DC block from its plus plate to its minus plate, and the other way
    function automatic abcd_t dc_plus_to_minus(input real f);
        return cascade(cascade(series(z_branch(dc_plus_arm, f)), shunt(y_branch(dc_substrate, f))),
                       series(z_branch(dc_minus_arm, f)));
    endfunction

    function automatic abcd_t dc_minus_to_plus(input real f);
        return cascade(cascade(series(z_branch(dc_minus_arm, f)), shunt(y_branch(dc_substrate, f))),
                       series(z_branch(dc_plus_arm, f)));
    endfunction

    // Input admittance of a two-port loaded in y: (C + D y) / (A + B y)
    function automatic complex_t y_into(input abcd_t m, input complex_t y);
        return cdiv(cadd(abcd_c(m), cmul(abcd_d(m), y)), cadd(abcd_a(m), cmul(abcd_b(m), y)));
    endfunction

    // Port seen from its island: the DC block from island to pin, the pin's capacitance, and Z0 behind the wiring
    function automatic complex_t y_port(input branch_t pin, input branch_t trunk, input real f);
        return y_into(dc_plus_to_minus(f), cadd(y_branch(pin, f), cinv(cadd(z_wire(trunk, f), cx(Z0, 0.0)))));
    endfunction

    // Shunt at rxn: M4, the ends of L4 and L5, L5 to its return, and the RX port unless it is the output
    function automatic complex_t y_rxn(input bit m, input bit with_port, input real f);
        complex_t y_return, y;
        y_return = cinv(cadd(z_l5(f), cinv(cadd(y_branch(ret[m], f), y_end(f)))));
        y = cadd(cadd(y_branch(m4[m], f), cscale(y_end(f), 2.0)), y_return);
        if (with_port)
            y = cadd(y, y_port(node_rx[m], wire_rx, f));
        return y;
    endfunction

    // Shunt at txn: M3, the end of L3, and the TX port unless it is the input
    function automatic complex_t y_txn(input bit m, input bit with_port, input real f);
        complex_t y;
        y = cadd(y_branch(m3[m], f), y_end(f));
        if (with_port)
            y = cadd(y, y_port(node_tx[m], wire_tx, f));
        return y;
    endfunction

    // Shunt at antn besides the two arms: its wiring, the bank, the detector and the end of L4
    function automatic complex_t y_antn(input bit m, input int units_on, input bit det_enabled, input real f);
        return cadd(cadd(y_branch(node_antn[m], f), y_bank(units_on, f)),
                    cadd(y_branch(det_enabled ? det_on : det_off, f), y_end(f)));
    endfunction

    // Tx path, TX to ANT, RX terminated
    // M3 is off, so its capacitance closes the Tx pi of L3 and C_br on the TX side. M4 grounds rxn,
    // so L4 is a shunt inductor at antn, resonated by the bank and the node's capacitance. Each DC
    // block has its plus plate on the island side, and C_br on brn. The txn trunk's wiring is placed
    // at the tx pin, outside CTX, as in the front end.
    function automatic abcd_t tx_path(input int units_on, input bit det_enabled, input real f);
        complex_t y_rx_arm;
        abcd_t path;
        y_rx_arm = cinv(cadd(z_l4(f), cinv(y_rxn(TX, 1'b1, f))));

        path = series(z_wire(wire_tx, f));
        path = cascade(path, shunt(y_branch(node_tx[TX], f)));
        path = cascade(path, dc_minus_to_plus(f));
        path = cascade(path, shunt(y_txn(TX, 1'b0, f)));
        path = cascade(path, series(z_l3(f)));
        path = cascade(path, shunt(cadd(y_branch(node_brn[TX], f), y_end(f))));
        path = cascade(path, dc_plus_to_minus(f));
        path = cascade(path, shunt(cadd(y_antn(TX, units_on, det_enabled, f), y_rx_arm)));
        path = cascade(path, dc_plus_to_minus(f));
        path = cascade(path, shunt(y_branch(node_ant[TX], f)));
        return path;
    endfunction

    // Rx path, ANT to RX, TX terminated
    // M4 is off and closes the Rx pi of L4 on the RX side. M3 grounds txn, so L3 and C_br hang off
    // antn as the Tx arm. The rxn trunk's wiring is placed at the rx pin, outside CRX.
    function automatic abcd_t rx_path(input int units_on, input real f);
        complex_t y_brn, y_tx_arm;
        abcd_t path;
        y_brn = cadd(cadd(y_branch(node_brn[RX], f), y_end(f)), cinv(cadd(z_l3(f), cinv(y_txn(RX, 1'b1, f)))));
        y_tx_arm = y_into(dc_minus_to_plus(f), y_brn);

        path = shunt(y_branch(node_ant[RX], f));
        path = cascade(path, dc_minus_to_plus(f));
        path = cascade(path, shunt(cadd(y_antn(RX, units_on, 1'b0, f), y_tx_arm)));
        path = cascade(path, series(z_l4(f)));
        path = cascade(path, shunt(y_rxn(RX, 1'b0, f)));
        path = cascade(path, dc_plus_to_minus(f));
        path = cascade(path, shunt(y_branch(node_rx[RX], f)));
        path = cascade(path, series(z_wire(wire_rx, f)));
        return path;
    endfunction

    // Figures of a code
    function automatic real tx_il_db_of(input int units_on, input bit det_enabled);
        return -db(s21(tx_path(units_on, det_enabled, F0)));
    endfunction

    function automatic real rx_il_db_of(input int units_on);
        return -db(s21(rx_path(units_on, F0)));
    endfunction

    function automatic real ant_rl_tx_db_of(input int units_on);
        return -db(s22(tx_path(units_on, 1'b0, F0)));
    endfunction

    function automatic real ant_rl_rx_db_of(input int units_on);
        return -db(s11(rx_path(units_on, F0)));
    endfunction

    // Peak tone at antn for tx_dbm available at TX
    // The source's open-circuit peak is 2 sqrt(2 Z0 P) and V_ANT is half of it times S21. The
    // section from antn to ANT, loaded in Z0, then gives V_antn = (A + B/Z0) V_ANT.
    function automatic real antn_v_of(input int units_on, input bit det_enabled, input real dbm);
        real source;
        complex_t v_ant;
        abcd_t back;
        source = 2.0 * $sqrt(2.0 * Z0 * 1e-3 * 10.0 ** (dbm / 10.0));
        v_ant = cscale(s21(tx_path(units_on, det_enabled, F0)), source / 2.0);
        back = cascade(dc_plus_to_minus(F0), shunt(y_branch(node_ant[TX], F0)));
        return cabs(cmul(v_ant, cadd(abcd_a(back), cscale(abcd_b(back), 1.0 / Z0))));
    endfunction

    // Detune the inductors through their tolerance
    task automatic detune(input real new_ltol, input real new_l4tol);
        ltol  = new_ltol;
        l4tol = new_l4tol;
        evaluate();
    endtask

    task automatic evaluate();
        tx_il_db  = tx_il_db_of(code, trim_en);
        rx_il_db  = rx_il_db_of(code);
        ant_rl_db = mode ? ant_rl_tx_db_of(code) : ant_rl_rx_db_of(code);
        antn_v    = mode ? antn_v_of(code, trim_en, tx_dbm) : 0.0;
    endtask

    always @(mode, code, trim_en, tx_dbm)
        if ((^{mode, code, trim_en}) !== 1'bx)
            evaluate();

endmodule

// Detector, track-and-hold and comparator
// The detector output follows antn after its settling time, the held level takes the live level
// plus the designed step while take is high and clk low, and the comparator decides at the rising
// edge of clk while ph is high.
module pohtrimswitch_trim
    import pohtrimswitch_model_pkg::*;
#(
    parameter real SETTLE_NS = 8.0      // settled before the strobe 10 ns after a code step
) (
    input  logic trim_en,
    input  logic take,
    input  logic clk,
    input  logic ph,
    input  real  antn_v,
    output real  det_v,
    output real  hold_v,
    output logic cmp
);

    // Detector transfer, a power series in the tone's power at antn
    real det_k [4];

    // Amplitudes at antn over which the transfer was fitted
    real det_amplitude_min, det_amplitude_max;
    bit  warned = 1'b0;

    // Designed hold step and the comparator offset referred to the live input
    real hold_step;
    real vos = 0.0;

    initial begin
        det_k[0]  = pohtrimswitch_corner::DET_K0;
        det_k[1]  = pohtrimswitch_corner::DET_K1;
        det_k[2]  = pohtrimswitch_corner::DET_K2;
        det_k[3]  = pohtrimswitch_corner::DET_K3;
        det_amplitude_min = pohtrimswitch_corner::DET_AMPLITUDE_MIN;
        det_amplitude_max = pohtrimswitch_corner::DET_AMPLITUDE_MAX;
        hold_step = pohtrimswitch_corner::HOLD_STEP;
        det_v     = 0.0;
        hold_v    = 0.0;
        cmp       = 1'b0;
    end

    function automatic real level_of(input real amplitude);
        real power, level;
        power = amplitude * amplitude;
        level = 0.0;
        for (int k = 3; k >= 0; k--)
            level = level * power + det_k[k];
        return level;
    endfunction

    task automatic set_offset(input real new_vos);
        vos = new_vos;
    endtask

    // Detector
    // The series holds only over the fitted amplitudes and turns over above them, so a level
    // outside them is reported once.
    always @(antn_v, trim_en) begin
        if (trim_en === 1'b1 && !warned && (antn_v < det_amplitude_min || antn_v > det_amplitude_max)) begin
            $display("pohtrimswitch_trim: warning: antn amplitude %0.3f V outside the detector fit, %0.3f to %0.3f V",
                     antn_v, det_amplitude_min, det_amplitude_max);
            warned = 1'b1;
        end
        det_v <= #(SETTLE_NS) (trim_en === 1'b1) ? level_of(antn_v) : 0.0;
    end

    // Track-and-hold, preset while trim is off
    always @(trim_en, take, clk, det_v)
        if (trim_en !== 1'b1)
            hold_v = 0.0;
        else if (take === 1'b1 && clk === 1'b0)
            hold_v = det_v + hold_step;

    // Comparator
    always @(posedge clk)
        if (ph === 1'b1 && trim_en === 1'b1)
            cmp <= (det_v + vos > hold_v);

endmodule

// Macro without its logic
module pohtrimswitch_model (
    input  logic       mode,
    input  logic [3:0] bank_code,
    input  logic       trim_en,
    input  logic       take,
    input  logic       clk,
    input  logic       ph,
    input  real        tx_dbm,
    output logic       cmp,
    output real        tx_il_db,
    output real        det_v,
    output real        hold_v
);

    real rx_il_db, ant_rl_db, antn_v;

    pohtrimswitch_switch switch_network (
        .mode, .code (bank_code), .trim_en, .tx_dbm, .tx_il_db, .rx_il_db, .ant_rl_db, .antn_v
    );

    pohtrimswitch_trim trim_chain (.trim_en, .take, .clk, .ph, .antn_v, .det_v, .hold_v, .cmp);

endmodule
