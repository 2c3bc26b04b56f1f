// Trim state machine bench

`timescale 1ns / 1ps

module trim_fsm_tb;

    parameter real HOLD_STEP_MV = 5.0;

    logic       clk = 1'b0;
    logic       clk_run = 1'b1;
    logic       reset = 1'b0;
    logic       trim_start = 1'b0;
    logic       mode = 1'b1;
    logic [3:0] fuse_code = 4'd6;
    logic       cmp = 1'b0;
    logic [3:0] bank_code, code;
    logic       trim_done, trim_en, ph, take;

    real level_mv [16];
    real offset_mv = 0.0;
    real held_mv = 0.0;
    integer failures = 0;
    integer checks = 0;

    trim_fsm dut (.*);

    // Run the 100 MHz clock
    always #5 if (clk_run) clk = ~clk;

    // Stand in for the detector, hold and comparator
    // The held level tracks while take is high and clk is low, and gains the hold step.
    wire strobe = clk & ph;

    always @(posedge strobe)
        cmp <= (level_mv[bank_code] + offset_mv > held_mv);

    always @(take, clk, bank_code)
        if (take && !clk)
            held_mv = level_mv[bank_code] + HOLD_STEP_MV;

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

    always @(posedge take)
        if ($realtime != last_fall) fail("take rose away from a falling edge");

    always @(negedge take)
        if (!reset && $realtime != last_rise) fail("take fell away from a rising edge");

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

    // Fill the level table
    task automatic set_peak(input integer peak, input real slope_mv);
        for (int k = 0; k < 16; k++)
            level_mv[k] = 300.0 - slope_mv * ((k > peak) ? k - peak : peak - k);
    endtask

    task automatic set_slope(input real first_mv, input real step_mv);
        for (int k = 0; k < 16; k++)
            level_mv[k] = first_mv + step_mv * k;
    endtask

    task automatic restart(input real start_delay_ns);
        reset = 1'b1;
        trim_start = 1'b0;
        held_mv = 0.0;
        #20 reset = 1'b0;
        #(start_delay_ns) trim_start = 1'b1;
        #30 trim_start = 1'b0;
    endtask

    // Run one search and check its result
    task automatic search(input string name, input integer want, input real start_delay_ns);
        $display("case %s", name);
        restart(start_delay_ns);
        expect_equal({name, ": trim_en during search"}, trim_en, 1);
        wait (trim_done === 1'b1);
        #1;
        expect_equal({name, ": code"}, code, want);
        expect_equal({name, ": bank_code"}, bank_code, want);
        expect_equal({name, ": trim_en after done"}, trim_en, 0);
        gclk_edges = 0;
        #200;
        expect_equal({name, ": gated clock edges after done"}, gclk_edges, 0);
        expect_equal({name, ": done held"}, trim_done, 1);
    endtask

    // Count slots as they start
    integer slots = 0;

    always @(posedge clk) begin
        #1 if (dut.active && !dut.phase) slots++;
    end

    initial begin
        $display("trim_fsm bench: start");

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

        // Search a peaked staircase with both offset signs
        set_peak(9, 12.0);
        offset_mv = 0.0;
        search("peak at 9", 9, 40.0);
        offset_mv = 3.0;
        search("peak at 9, offset favouring live", 9, 40.0);
        offset_mv = -3.0;
        search("peak at 9, offset favouring held", 9, 40.0);

        // Search a falling staircase against the ratchet
        set_slope(300.0, -0.5);
        offset_mv = 3.0;
        search("falling 0.5 mV a code, offset favouring live", 0, 40.0);

        // Search for the edge codes
        offset_mv = 0.0;
        set_slope(100.0, 20.0);
        search("rising staircase", 15, 40.0);
        set_peak(2, 8.0);
        search("peak at 2", 2, 40.0);

        // Start at every phase of the clock
        set_peak(9, 12.0);
        for (int k = 0; k < 20; k++)
            search($sformatf("start offset %0.1f ns", 0.5 * k), 9, 40.0 + 0.5 * k);

        // Count the slots
        $display("case slot count");
        slots = 0;
        restart(40.0);
        wait (trim_done === 1'b1);
        expect_equal("slot count", slots, 16);

        // Ignore a second start after done
        $display("case second start");
        set_peak(4, 12.0);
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
        search("search after a mid-search reset", 9, 40.0);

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
        #200000;
        $display("FAIL: bench timed out");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
