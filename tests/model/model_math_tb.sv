// Model arithmetic against closed forms

`timescale 1ns / 1ps

module model_math_tb;

    import pohtrimswitch_model_pkg::*;

    integer failures = 0;
    integer checks = 0;

    task automatic expect_near(input string what, input real got, input real want, input real tolerance);
        checks++;
        if (got - want > tolerance || want - got > tolerance) begin
            failures++;
            $display("FAIL %s: got %0.9g, want %0.9g", what, got, want);
        end else
            $display("ok   %s: %0.9g", what, got);
    endtask

    // Switch on the wire corner: DC blocks shorted, shunts open
    logic       mode = 1'b1;
    logic [3:0] code = 4'd0;
    logic       trim_en = 1'b0;
    real        tx_dbm = 0.0;
    real        tx_il_db, rx_il_db, ant_rl_db, antn_v;

    pohtrimswitch_switch switch_network (.*);

    // Trim chain on the same corner
    logic take = 1'b0, clk = 1'b0, ph = 1'b0, cmp;
    real  det_v, hold_v;

    pohtrimswitch_trim trim_chain (.*);

    real w, c, l, want;
    complex_t z;
    abcd_t m;

    initial begin
        $display("model_math_tb: start");
        w = omega(F0);

        // Shunt capacitor between two Z0 ports: |S21|^2 = 1 / (1 + (w C Z0 / 2)^2)
        c = 100e-15;
        m = shunt(y_cap(c, F0));
        want = 10.0 * $log10(1.0 + (w * c * Z0 / 2.0) ** 2);
        expect_near("shunt 100 fF, loss dB", -db(s21(m)), want, 1e-9);
        expect_near("shunt 100 fF, loss dB, known value", -db(s21(m)), 2.7597, 1e-3);

        // Series 50 ohm: S21 = 2 / (2 + R / Z0) and S11 = 1/3
        m = series(cx(50.0, 0.0));
        expect_near("series 50 ohm, |S21|", cabs(s21(m)), 2.0 / 3.0, 1e-12);
        expect_near("series 50 ohm, S11", re(s11(m)), 1.0 / 3.0, 1e-12);
        expect_near("series 50 ohm, S22", re(s22(m)), 1.0 / 3.0, 1e-12);

        // Shunt 25 ohm: S11 = -1/2
        m = shunt(cx(1.0 / 25.0, 0.0));
        expect_near("shunt 25 ohm, S11", re(s11(m)), -0.5, 1e-12);

        // Lossless C-L-C pi of a quarter wave at F0: C = 1/(w Z0), L = Z0/w
        c = 1.0 / (w * Z0);
        l = Z0 / w;
        m = cascade(cascade(shunt(y_cap(c, F0)), series(cx(0.0, w * l))), shunt(y_cap(c, F0)));
        expect_near("quarter-wave pi, |S21|", cabs(s21(m)), 1.0, 1e-9);
        expect_near("quarter-wave pi, |S11|", cabs(s11(m)), 0.0, 1e-9);
        expect_near("quarter-wave pi, |S22|", cabs(s22(m)), 0.0, 1e-9);
        expect_near("quarter-wave pi, S21 imaginary part", im(s21(m)), -1.0, 1e-9);

        // The same pi from branches, a capacitor's reactance negative
        z = z_branch(branch(0.0, 0.0, c), F0);
        expect_near("capacitor branch reactance", im(z), -Z0, 1e-9);
        z = z_branch(branch(2.0, l, 0.0), F0);
        expect_near("inductor branch reactance", im(z), Z0, 1e-9);
        expect_near("inductor branch resistance", re(z), 2.0, 1e-12);
        m = cascade(cascade(shunt(cinv(z_branch(branch(0.0, 0.0, c), F0))), series(z_inductor(l, 15.0, F0))),
                    shunt(y_cap(c, F0)));
        // With r in series, A + B/Z0 + C Z0 + D = 2j (1 + r/Z0), so the loss is 20 log(1 + 1/Q)
        expect_near("quarter-wave pi with Q 15 inductor, loss dB", -db(s21(m)), 20.0 * $log10(1.0 + 1.0 / 15.0), 1e-9);

        // Wire corner: no loss, and 0 dBm puts 0.3162 V at antn
        #1;
        expect_near("wire, Tx loss dB", tx_il_db, 0.0, 1e-6);
        expect_near("wire, antn amplitude at 0 dBm", antn_v, $sqrt(0.1), 1e-6);
        tx_dbm = -6.0;
        #1;
        expect_near("wire, antn amplitude at -6 dBm", antn_v, $sqrt(0.1) * 10.0 ** (-6.0 / 20.0), 1e-6);

        // Bank units of 10 fF on and 2 fF off at antn: a shunt capacitor of 70 fF at code 5
        switch_network.unit_on = branch(0.0, 0.0, 10e-15);
        switch_network.unit_off = branch(0.0, 0.0, 2e-15);
        c = 5 * 10e-15 + 10 * 2e-15;
        want = 10.0 * $log10(1.0 + (w * c * Z0 / 2.0) ** 2);
        code = 4'd5;
        #1;
        expect_near("wire, bank code 5, Tx loss dB", tx_il_db, want, 1e-6);
        expect_near("wire, bank code 5, Tx loss of code 15 above code 5",
                    switch_network.tx_il_db_of(15, 1'b0) > tx_il_db ? 1.0 : 0.0, 1.0, 0.0);

        // Detector series: 0.1 + 2 a^2 - 0.5 a^4 + 4 a^6
        expect_near("detector level at 0.3 V", trim_chain.level_of(0.3), 0.1 + 2.0 * 0.09 - 0.5 * 0.0081 + 4.0 * 0.000729,
                    1e-12);

        // Detector output with trim enabled, held level after a take, and the comparator's offset
        code = 4'd0;
        tx_dbm = 0.0;
        trim_en = 1'b1;
        #20;
        expect_near("detector output at 0 dBm, code 0", det_v, trim_chain.level_of(antn_v), 1e-9);
        expect_near("antn amplitude at code 0 below the wire value", antn_v < $sqrt(0.1) ? 1.0 : 0.0, 1.0, 0.0);
        take = 1'b1;
        #1 take = 1'b0;
        expect_near("held level, the detector output plus the hold step", hold_v, det_v + 0.006, 1e-12);
        ph = 1'b1;
        trim_chain.set_offset(0.007);
        #1 clk = 1'b1;
        #1 expect_near("comparator with 7 mV offset against a 6 mV step", cmp, 1.0, 0.0);
        clk = 1'b0;
        trim_chain.set_offset(0.005);
        #1 clk = 1'b1;
        #1 expect_near("comparator with 5 mV offset against a 6 mV step", cmp, 0.0, 0.0);

        // Wiring of 10 ohm and 100 pH at tx and 5 ohm and 200 pH at rx, S21 = 2 / (2 + Z / Z0), bank open
        switch_network.unit_on = branch(1e15, 0.0, 0.0);
        switch_network.unit_off = branch(1e15, 0.0, 0.0);
        switch_network.wire_tx = branch(10.0, 100e-12, 0.0);
        switch_network.wire_rx = branch(5.0, 200e-12, 0.0);
        m = switch_network.tx_path(0, 1'b0, F0);
        expect_near("tx wiring, Tx loss dB", -db(s21(m)), 1.3101598, 1e-6);
        expect_near("tx wiring, S21 real part", re(s21(m)), 0.8135359, 1e-6);
        expect_near("tx wiring, S21 imaginary part", im(s21(m)), -0.2788144, 1e-6);
        expect_near("tx wiring, ANT return loss dB", -db(s22(m)), 9.4882308, 1e-6);

        // Rx path with L4 shorted, and L3 of 1 H to keep the TX arm off antn
        switch_network.l4 = 0.0;
        switch_network.l3 = 1.0;
        m = switch_network.rx_path(0, F0);
        expect_near("rx wiring, Rx loss dB", -db(s21(m)), 2.2297365, 1e-6);
        expect_near("rx wiring, S21 imaginary part", im(s21(m)), -0.4512191, 1e-6);
        switch_network.detune(1.1, 1.0);
        m = switch_network.rx_path(0, F0);
        expect_near("rx wiring at ltol 1.1, Rx loss dB", -db(s21(m)), 2.5294326, 1e-6);
        switch_network.detune(1.0, 1.0);

        // Tx path with L4 shorted: the RX port loads antn through its wiring, 1 / (Z0 + Z_rx)
        switch_network.l3 = 0.0;
        m = switch_network.tx_path(0, 1'b0, F0);
        expect_near("tx wiring with the RX port on antn, Tx loss dB", -db(s21(m)), 3.3564497, 1e-6);
        expect_near("tx wiring with the RX port on antn, S21 imaginary part", im(s21(m)), -0.1091082, 1e-6);

        $display("model_math_tb: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
