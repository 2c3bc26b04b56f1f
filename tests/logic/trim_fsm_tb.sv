// Trim state machine bench around the model

`timescale 1ns / 1ps

module trim_fsm_tb;

    // Set to search without the hold step, which the falling staircase must catch
    parameter bit ZERO_HOLD_STEP = 1'b0;

    logic       clk = 1'b0;
    logic       clk_run = 1'b1;
    logic       reset = 1'b0;
    logic       trim_start = 1'b0;
    logic       mode = 1'b1;
    logic [3:0] fuse_code = 4'd6;
    logic       cmp;
    logic [3:0] bank_code, code;
    logic       trim_done, trim_en, ph, take;

    integer failures = 0;
    integer checks = 0;

    trim_fsm dut (.*);

    // Network at the 0 dBm trim tone
    real tx_dbm = 0.0;
    real tx_il_db, rx_il_db, ant_rl_db, network_v;

    pohtrimswitch_switch switch_network (
        .mode, .code (bank_code), .trim_en, .tx_dbm, .tx_il_db, .rx_il_db, .ant_rl_db, .antn_v (network_v)
    );

    // Feed the trim chain from the network or from the table
    logic synthetic = 1'b0;
    real  table_v [16];
    real  antn_v = 0.0;

    task automatic feed();
        antn_v = (synthetic && (^bank_code) !== 1'bx) ? table_v[bank_code] : network_v;
    endtask

    always @(bank_code, network_v, synthetic) feed();

    real det_v, hold_v;

    pohtrimswitch_trim trim_chain (.trim_en, .take, .clk, .ph, .antn_v, .det_v, .hold_v, .cmp);

    // Run the 100 MHz clock
    always #5 if (clk_run) clk = ~clk;

    // Watch the slot timing
    integer gclk_edges = 0;
    realtime last_rise = 0.0, last_fall = 0.0, ph_rise = 0.0;

    always @(posedge clk) last_rise = $realtime;
    always @(negedge clk) last_fall = $realtime;
    always @(posedge dut.gclk) gclk_edges++;

    always @(bank_code)
        if (dut.active && $realtime != last_rise)
            fail("bank_code moved away from a rising edge");

    always @(posedge ph) begin
        ph_rise = $realtime;
        if ($realtime != last_fall) fail("ph rose away from a falling edge");
    end

    always @(negedge ph) if (!reset) begin
        if ($realtime != last_fall) fail("ph fell away from a falling edge");
        if ($realtime - ph_rise != 10.0) fail("ph was not high for one period");
    end

    // Code 0's take opens one cycle before code 0 and closes at its hold edge, 25 ns in all
    realtime take_rise = 0.0;
    logic    take_first = 1'b0;

    always @(posedge take) begin
        take_rise = $realtime;
        take_first = !dut.active;
        if ($realtime != last_fall) fail("take rose away from a falling edge");
        if (take_first && bank_code != fuse_code) fail("first take rose away from the cycle before code 0");
    end

    always @(posedge dut.active)
        #1 if (take !== 1'b1) fail("take low when code 0 reached the bank");

    always @(negedge take) if (!reset) begin
        if ($realtime != last_rise) fail("take fell away from a rising edge");
        if (take_first && $realtime - take_rise != 25.0) fail("code 0's take was not high for 25 ns");
        if (!take_first && $realtime - take_rise != 5.0) fail("take was not high for half a period");
    end

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    task automatic expect_equal(input string what, input integer got, input integer want);
        checks++;
        if (got !== want) begin
            failures++;
            $display("FAIL %s: got %0d, want %0d", what, got, want);
        end
    endtask

    // Detector level and Tx loss of every code
    // The bench calls the network's functions from one place each, because Verilator inlines them at
    // every call and the build grows with each call site.
    real level_v [16];
    real loss_db [16];
    real step_v;
    real offset_v = 0.0;

    task automatic take_levels();
        for (int k = 0; k < 16; k++) begin
            level_v[k] = trim_chain.level_of(synthetic ? table_v[k] : switch_network.antn_v_of(k, 1'b1, tx_dbm));
            loss_db[k] = synthetic ? 0.0 : switch_network.tx_il_db_of(k, 1'b0);
        end
    endtask

    // Amplitude that gives a level, by bisection
    // The detector series rises monotonically up to about 0.35 V at antn.
    function automatic real amplitude_of(input real level);
        real low, high, middle;
        low = 0.0;
        high = 0.34;
        for (int k = 0; k < 60; k++) begin
            middle = 0.5 * (low + high);
            if (trim_chain.level_of(middle) < level) low = middle;
            else high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // Fill the table from levels in mV
    real table_mv [16];

    task automatic use_table();
        for (int k = 0; k < 16; k++)
            table_v[k] = amplitude_of(1e-3 * table_mv[k]);
        synthetic = 1'b1;
        #1 feed();
    endtask

    task automatic set_peak(input integer peak, input real slope_mv);
        for (int k = 0; k < 16; k++)
            table_mv[k] = 400.0 - slope_mv * ((k > peak) ? k - peak : peak - k);
    endtask

    task automatic set_slope(input real first_mv, input real step_mv);
        for (int k = 0; k < 16; k++)
            table_mv[k] = first_mv + step_mv * k;
    endtask

    task automatic set_two_peaks(input integer first, input integer second, input real lift_mv, input real slope_mv);
        real left, right;
        for (int k = 0; k < 16; k++) begin
            left = 400.0 - slope_mv * ((k > first) ? k - first : first - k);
            right = 400.0 + lift_mv - slope_mv * ((k > second) ? k - second : second - k);
            table_mv[k] = (left > right) ? left : right;
        end
    endtask

    task automatic restart(input real start_delay_ns);
        reset = 1'b1;
        trim_start = 1'b0;
        #20 reset = 1'b0;
        #(start_delay_ns) trim_start = 1'b1;
        #30 trim_start = 1'b0;
    endtask

    // Run one search and check its sequencing
    task automatic search(input string name, input real start_delay_ns, output integer found);
        $display("case %s", name);
        restart(start_delay_ns);
        expect_equal({name, ": trim_en during search"}, trim_en, 1);
        wait (trim_done === 1'b1);
        #1;
        found = code;
        expect_equal({name, ": bank_code"}, bank_code, found);
        expect_equal({name, ": trim_en after done"}, trim_en, 0);
        gclk_edges = 0;
        #200;
        expect_equal({name, ": gated clock edges after done"}, gclk_edges, 0);
        expect_equal({name, ": done held"}, trim_done, 1);
    endtask

    // Check the found code against the levels
    // The held level is the taken level plus the step, so a later code is only taken above it less the
    // offset, and no code lies more than step - offset above the found one.
    task automatic judge(input string name, input integer found);
        integer best, ratchet;
        real held, gap_mv, gap_db, limit_mv;
        best = 0;
        for (int k = 1; k < 16; k++)
            if (level_v[k] > level_v[best]) best = k;

        // Replay the search on the same levels
        ratchet = 0;
        held = level_v[0] + trim_chain.hold_step;
        for (int k = 1; k < 16; k++)
            if (level_v[k] + offset_v > held) begin
                ratchet = k;
                held = level_v[k] + trim_chain.hold_step;
            end

        checks += 2;
        if ((^found) === 1'bx) begin
            failures++;
            $display("FAIL %s: found code unknown", name);
            found = 0;
        end
        gap_mv = 1e3 * (level_v[best] - level_v[found]);
        limit_mv = 1e3 * (step_v - offset_v) + 1e-3;
        if (synthetic)
            gap_db = 20.0 * $log10(table_v[best] / table_v[found]);
        else
            gap_db = loss_db[found] - loss_db[best];
        $display("  found %0d, best %0d, gap %0.3f mV, %0.4f dB %s", found, best, gap_mv, gap_db,
                 synthetic ? "at antn" : "Tx loss");
        if (gap_mv > limit_mv) begin
            failures++;
            $display("FAIL %s: found %0d, best %0d, gap %0.3f mV above the resolution of %0.3f mV",
                     name, found, best, gap_mv, limit_mv);
        end
        if (found != ratchet) begin
            failures++;
            $display("FAIL %s: found %0d, the ratchet on the same levels gives %0d", name, found, ratchet);
        end
    endtask

    // Search one curve without and with offset
    integer last_found;

    task automatic search_offsets(input string name);
        string label;
        integer sign;
        take_levels();
        for (int n = 0; n < 3; n++) begin
            sign = (n == 2) ? -1 : n;
            offset_v = 3e-3 * sign;
            trim_chain.set_offset(offset_v);
            if (sign == 0) label = {name, ", no offset"};
            else if (sign > 0) label = {name, ", offset +3 mV"};
            else label = {name, ", offset -3 mV"};
            search(label, 40.0, last_found);
            judge(label, last_found);
        end
        offset_v = 0.0;
        trim_chain.set_offset(0.0);
    endtask

    // Find L4 detunings from the Tx loss
    real l4tol_top = 0.0, l4tol_middle = 0.0;

    task automatic find_detunings();
        integer lowest;
        for (int step = 0; step <= 35; step++) begin
            switch_network.detune(1.0, 1.0 - 0.02 * step);
            for (int k = 0; k < 16; k++)
                loss_db[k] = switch_network.tx_il_db_of(k, 1'b0);
            lowest = 0;
            for (int k = 1; k < 16; k++)
                if (loss_db[k] < loss_db[lowest]) lowest = k;
            if (l4tol_middle == 0.0 && lowest >= 6 && lowest <= 9) l4tol_middle = 1.0 - 0.02 * step;
            if (l4tol_top == 0.0 && lowest == 15) l4tol_top = 1.0 - 0.02 * step;
        end
        checks += 2;
        if (l4tol_middle == 0.0) fail("no L4 detuning puts the lowest loss in codes 6 to 9");
        if (l4tol_top == 0.0) fail("no L4 detuning puts the lowest loss at code 15");
        $display("L4 at %0.2f puts the lowest loss in the middle, at %0.2f on code 15", l4tol_middle, l4tol_top);
    endtask

    // Select a curve, the network's three first
    task automatic select_curve(input integer curve, output string name);
        real l4tol;
        if (curve < 3) begin
            l4tol = (curve == 0) ? 1.0 : (curve == 1) ? l4tol_middle : l4tol_top;
            if (curve == 0) name = "network, nominal";
            else name = $sformatf("network, L4 at %0.2f", l4tol);
            synthetic = 1'b0;
            switch_network.detune(1.0, l4tol);
            #1 feed();
        end else begin
            case (curve)
                3: begin set_peak(0, 10.0); name = "peak at 0"; end
                4: begin set_peak(15, 10.0); name = "peak at 15"; end
                5: begin set_slope(400.0, 0.0); name = "flat"; end
                6: begin set_two_peaks(4, 11, 2.0, 10.0); name = "two peaks 2 mV apart"; end
                default: begin set_slope(400.0, -0.5); name = "falling staircase"; end
            endcase
            use_table();
        end
    endtask

    // Count slots as they start
    integer slots = 0;
    string curve_name;

    always @(posedge clk) begin
        #1 if (dut.active && !dut.phase) slots++;
    end

    initial begin
        $display("trim_fsm bench: start");

        // Take the designed step before any override
        #1 step_v = trim_chain.hold_step;
        if (ZERO_HOLD_STEP) begin
            $display("trim_fsm bench: hold step zeroed");
            trim_chain.hold_step = 0.0;
        end

        // Apply fuse codes with the clock stopped
        $display("case fuse path");
        clk_run = 1'b0;
        #1 reset = 1'b1;
        #10 reset = 1'b0;
        for (int k = 0; k < 16; k++) begin
            fuse_code = k;
            #2 expect_equal("fuse path, no clock", bank_code, k);
        end
        expect_equal("fuse path: trim_en", trim_en, 0);
        fuse_code = 4'd6;
        clk_run = 1'b1;
        #3;

        // Search the network's curves and the synthetic ones
        find_detunings();
        for (int curve = 0; curve < 8; curve++)
            if (!(curve == 1 && l4tol_middle == 0.0) && !(curve == 2 && l4tol_top == 0.0)) begin
                select_curve(curve, curve_name);
                search_offsets(curve_name);
            end

        // Start at every phase of the clock
        set_peak(9, 12.0);
        use_table();
        for (int k = 0; k < 20; k++) begin
            search($sformatf("start offset %0.1f ns", 0.5 * k), 40.0 + 0.5 * k, last_found);
            expect_equal($sformatf("start offset %0.1f ns: code", 0.5 * k), last_found, 9);
        end

        // Count the slots
        $display("case slot count");
        slots = 0;
        restart(40.0);
        wait (trim_done === 1'b1);
        expect_equal("slot count", slots, 16);

        // Ignore a second start after done
        $display("case second start");
        set_peak(4, 12.0);
        use_table();
        trim_start = 1'b1;
        #30 trim_start = 1'b0;
        #400 expect_equal("second start: code kept", code, 9);
        expect_equal("second start: trim_en", trim_en, 0);

        // Ignore a start in Rx mode
        $display("case Rx mode start");
        mode = 1'b0;
        restart(40.0);
        #500;
        expect_equal("Rx start: trim_en", trim_en, 0);
        expect_equal("Rx start: trim_done", trim_done, 0);
        expect_equal("Rx start: bank_code", bank_code, fuse_code);
        expect_equal("Rx start: synchroniser idle", dut.sync_first, 0);
        mode = 1'b1;

        // Reset in the middle of a search
        $display("case reset mid-search");
        set_peak(9, 12.0);
        use_table();
        restart(40.0);
        #150;
        expect_equal("mid-search: running", dut.active, 1);
        reset = 1'b1;
        #1;
        expect_equal("mid-search reset: bank_code", bank_code, fuse_code);
        expect_equal("mid-search reset: trim_en", trim_en, 0);
        expect_equal("mid-search reset: trim_done", trim_done, 0);
        expect_equal("mid-search reset: ph", ph, 0);
        expect_equal("mid-search reset: take", take, 0);
        #100 reset = 1'b0;
        #300 expect_equal("after reset release: bank_code", bank_code, fuse_code);
        search("search after a mid-search reset", 40.0, last_found);
        expect_equal("search after a mid-search reset: code", last_found, 9);

        // Clear a held result by reset
        $display("case reset after done");
        reset = 1'b1;
        #1 expect_equal("reset after done: bank_code", bank_code, fuse_code);
        expect_equal("reset after done: code", code, 0);

        $display("trim_fsm bench: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a hung bench
    initial begin
        #400000;
        $display("FAIL: bench timed out");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
