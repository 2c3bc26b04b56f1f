// Trim state machine

`timescale 1ns / 1ps

module trim_fsm (
    input  logic       clk,          // 100 MHz tester clock, needed only during trim
    // Reset must be high at every power-up and may stay high in service
    input  logic       reset,        // active high, asserts asynchronously
    input  logic       trim_start,   // rising edge starts a search, Tx mode only
    input  logic       mode,         // 1 selects Tx
    input  logic [3:0] fuse_code,
    input  logic       cmp,          // comparator decision, live above held
    output logic [3:0] bank_code,
    output logic       trim_done,
    output logic [3:0] code,
    output logic       trim_en,
    output logic       ph,
    output logic       take
);

    logic       start_seen;
    logic       gclk;
    logic       sync_first, sync_done;
    logic       active, phase, done;
    logic [3:0] count, best;
    logic       take_armed, first_track;
    logic       decide;

    // Capture start without a clock
    // The flop is clocked by trim_start itself because clk is gated off until then. Reset can be
    // released without a synchroniser, since the gated clock is stopped while start_seen is clear.
    always_ff @(posedge trim_start or posedge reset)
        if (reset)
            start_seen <= 1'b0;
        else
            start_seen <= start_seen | mode;

    // Gate the clock from start to done
    sg13g2_slgcp_1 clock_gate (
        .GCLK (gclk),
        .GATE (start_seen & ~done),
        .CLK  (clk),
        .SCE  (1'b0)
    );

    // Synchronise the captured start
    always_ff @(posedge gclk or posedge reset)
        if (reset) begin
            sync_first <= 1'b0;
            sync_done  <= 1'b0;
        end else begin
            sync_first <= start_seen;
            sync_done  <= sync_first;
        end

    // Step codes, two cycles a slot
    // Nothing below moves until the synchroniser is high, so a runt first pulse cannot split the state.
    always_ff @(posedge gclk or posedge reset)
        if (reset) begin
            active <= 1'b0;
            phase  <= 1'b0;
            done   <= 1'b0;
            count  <= 4'd0;
        end else if (sync_done) begin
            if (!active && !done) begin
                active <= 1'b1;
                phase  <= 1'b0;
                count  <= 4'd0;
            end else if (active) begin
                phase <= ~phase;
                if (phase) begin
                    count <= count + 4'd1;
                    if (count == 4'd15) begin
                        active <= 1'b0;
                        done   <= 1'b1;
                    end
                end
            end
        end

    // Register the decision at the second falling edge
    // Code 0 is always taken so that the held level starts from a real reading.
    assign decide = sync_done & active & phase;

    always_ff @(negedge gclk or posedge reset)
        if (reset) begin
            ph         <= 1'b0;
            take_armed <= 1'b0;
            best       <= 4'd0;
        end else begin
            ph         <= sync_done & active & ~phase;
            take_armed <= decide & (cmp | count == 4'd0);
            if (decide & (cmp | count == 4'd0))
                best <= count;
        end

    // Track from the cycle before code 0 until code 0's hold edge
    // Tracking from the preset charges the hold capacitor by the whole live level and makes the
    // follower overshoot. Two earlier windows bring the hold to the live level, so code 0's own
    // window only corrects a small error and its hold edge catches no overshoot.
    always_ff @(negedge gclk or posedge reset)
        if (reset)
            first_track <= 1'b0;
        else
            first_track <= sync_done & ~done & count == 4'd0;

    // Clear take at the next rising edge
    // Both terms fall together at code 0's hold edge, and first_track itself falls half a cycle
    // later, so take cannot glitch.
    assign take = (take_armed & phase) | (first_track & count == 4'd0);

    // Select the bank code
    // The fuse path is combinational, so it works with the clock stopped.
    always_comb begin
        if (active)
            bank_code = count;
        else if (done)
            bank_code = best;
        else
            bank_code = fuse_code;
    end

    assign trim_done = done;
    assign code      = done ? best : 4'd0;
    assign trim_en   = start_seen & ~done;

endmodule
