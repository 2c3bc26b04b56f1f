// Trim state machine reset test

`timescale 1ns / 1ps

module trim_fsm_reset_tb;

    logic       clk = 1'b0;
    logic       clk_run = 1'b0;
    logic       reset = 1'b0;
    logic       trim_start = 1'b0;
    logic       mode = 1'b1;
    logic [3:0] fuse_code = 4'd0;
    logic       cmp = 1'b0;
    logic [3:0] bank_code, code;
    logic       trim_done, trim_en, ph, take;

    integer unknowns = 0;
    integer failures = 0;
    integer seed = 7;

    trim_fsm dut (.*);

    always #5 if (clk_run) clk = ~clk;

    // Count unknown output bits
    task automatic count_unknowns(input string when);
        logic [13:0] outputs;
        integer found;
        outputs = {bank_code, trim_done, code, trim_en, ph, take};
        found = 0;
        for (int k = 0; k < 14; k++)
            if (outputs[k] === 1'bx || outputs[k] === 1'bz) found++;
        if (found != 0) $display("FAIL %s: %0d unknown output bits (%b)", when, found, outputs);
        unknowns += found;
    endtask

    // Check the state held by reset
    task automatic check_held(input string when);
        count_unknowns(when);
        for (int k = 0; k < 16; k++) begin
            fuse_code = k;
            #2;
            if (bank_code !== fuse_code || trim_en !== 1'b0 || trim_done !== 1'b0) begin
                failures++;
                $display("FAIL %s: fuse_code %0d gives bank_code %b, trim_en %b, trim_done %b",
                         when, k, bank_code, trim_en, trim_done);
            end
        end
    endtask

`ifndef GATE_LEVEL
    // Scramble every flip-flop
    task automatic scramble();
        dut.start_seen = $urandom(seed);
        dut.sync_first = $urandom;
        dut.sync_done  = $urandom;
        dut.active     = $urandom;
        dut.phase      = $urandom;
        dut.done       = $urandom;
        dut.count      = $urandom;
        dut.best       = $urandom;
        dut.ph         = $urandom;
        dut.take_armed = $urandom;
        dut.first_track = $urandom;
    endtask
`endif

    initial begin
        $display("trim_fsm reset test: start");

        // Power up with reset high and no clock
`ifdef GATE_LEVEL
        // Every flop starts unknown here, which covers every initial state at once.
        $display("case power-up, gate level, unknown flop states");
        #1 reset = 1'b1;
        #100 check_held("power-up");
`else
        for (int trial = 0; trial < 20; trial++) begin
            $display("case power-up, random flop states, trial %0d", trial);
            reset = 1'b0;
            scramble();
            #1 reset = 1'b1;
            #100 check_held($sformatf("power-up trial %0d", trial));
        end
`endif

        // Run the clock under reset, then release it
        $display("case clock under reset");
        clk_run = 1'b1;
        #200 check_held("clock under reset");
        reset = 1'b0;
        #200 check_held("after release, no start");

        // Start a search and reset it
        $display("case reset during a search");
        trim_start = 1'b1;
        #100 trim_start = 1'b0;
        #100 count_unknowns("during a search");
        reset = 1'b1;
        #20 check_held("reset during a search");

        $display("reset_unknowns = %0d", unknowns);
        $display("powerup_failures = %0d", failures);
        $finish;
    end

endmodule
