// ============================================================================
// trim_ctrl_tb.sv -- self-checking bench of the trim search logic
// ============================================================================

`timescale 1ns/1ps

module trim_ctrl_tb;

    localparam int CODES   = 32;
    localparam int SAMPLES = 400;

    logic       tclk = 1'b0;
    logic       trst_n = 1'b1;
    logic       tstart = 1'b0;
    logic       cmp;
    logic [4:0] fuse = 5'b00000;
    logic       fuse_valid = 1'b0;
    wire  [4:0] code;
    wire        done;
    wire        trim_on;

    int failures = 0;
    int unknowns = 0;

    // replica current in units of a hundredth of an LSB, DAC steps uneven
    int step_size [CODES];
    int threshold;

    trim_ctrl dut (.*);

    always #50 tclk = ~tclk;

    // ---- comparator model ---------------------------------------------------
    // CMP is high when the replica current at the applied code exceeds the
    // target. The replica is on only while trim_on is high.
    function automatic int replica(input logic [4:0] value);
        int total = 0;
        for (int index = 1; index <= value; index++) total += step_size[index];
        return total;
    endfunction

    assign cmp = trim_on && (replica(code) > threshold);

    // ---- reference model ----------------------------------------------------
    // The largest code whose replica current does not exceed the target,
    // found by brute force rather than by successive approximation.
    function automatic logic [4:0] expected_code();
        logic [4:0] best = 5'd0;
        for (int value = 0; value < CODES; value++)
            if (replica(5'(value)) <= threshold) best = 5'(value);
        return best;
    endfunction

    // fixed-seed xorshift, the same in Icarus and Verilator
    int unsigned state = 32'd2463534242;
    function automatic int unsigned draw();
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state;
    endfunction

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t: %s (code %b done %b trim_on %b)", $time, message, code, done, trim_on);
        end
    endtask

    task automatic check_known(input string when);
        if ((^{code, done, trim_on}) === 1'bx) begin
            unknowns++;
            $display("UNKNOWN at %0t %s: code %b done %b trim_on %b", $time, when, code, done, trim_on);
        end
    endtask

    task automatic pulse_reset();
        @(negedge tclk) trst_n = 1'b0;
        #30 trst_n = 1'b1;
    endtask

    // One search from TSTART to DONE, checked cycle by cycle.
    task automatic search_and_check();
        logic [4:0] want = expected_code();
        @(negedge tclk) tstart = 1'b1;
        @(posedge tclk) #1 check(trim_on, "trim_on rises at the edge that samples TSTART");
        @(negedge tclk) tstart = 1'b0;
        check(code == 5'b10000, "search starts from mid code");
        for (int cycle = 1; cycle <= 6; cycle++) begin
            @(posedge tclk) #1;
            check(done == (cycle == 6), $sformatf("DONE at cycle %0d of the search", cycle));
            check(trim_on == (cycle < 6), $sformatf("trim_on at cycle %0d of the search", cycle));
        end
        check(code == want, $sformatf("search ends on %0d, reference %0d", code, want));
    endtask

    initial begin
        // ---- reset test ------------------------------------------------------
        // Every output must be known once TRST_N has been low, with the clock
        // running and with it stopped.
        #5 trst_n = 1'b0;
        #20 check_known("in reset, no clock edge yet");
        #200 check_known("in reset, clock running");
        trst_n = 1'b1;
        #1 check_known("just after reset");
        check(code == 5'b10000 && !done && !trim_on, "reset state is mid code, DONE and trim_on low");

        // ---- searches against the reference -----------------------------------
        for (int sample = 0; sample < SAMPLES; sample++) begin
            step_size[0] = 0;
            for (int index = 1; index < CODES; index++)
                step_size[index] = 60 + int'(draw() % 80);
            threshold = int'(draw() % (replica(5'd31) + 200)) - 100;
            pulse_reset();
            search_and_check();
            check_known("after a search");

            @(negedge tclk) fuse = 5'(draw());
            fuse_valid = 1'b1;
            #1 check(code == fuse && !trim_on, "FUSE_VALID selects FUSE and holds the replica off");
            @(negedge tclk) tstart = 1'b1;
            @(posedge tclk) #1 check(!trim_on, "FUSE_VALID holds TSTART off");
            @(negedge tclk) tstart = 1'b0;
            fuse_valid = 1'b0;
            #1 check(code == expected_code(), "the search register keeps its code under FUSE_VALID");
        end

        // ---- reset in the middle of a search -----------------------------------
        threshold = 1000;
        @(negedge tclk) tstart = 1'b1;
        @(negedge tclk) tstart = 1'b0;
        @(posedge tclk) @(posedge tclk) #10 trst_n = 1'b0;
        #1 check(!trim_on && !done && code == 5'b10000, "reset during a search turns the replica off");
        check_known("reset during a search");
        #30 trst_n = 1'b1;

        // ---- FUSE_VALID in the middle of a search --------------------------------
        @(negedge tclk) tstart = 1'b1;
        @(negedge tclk) tstart = 1'b0;
        @(posedge tclk) #10 fuse_valid = 1'b1;
        #1 check(!trim_on && code == fuse, "FUSE_VALID during a search turns the replica off at once");
        @(posedge tclk) #1 check(!trim_on && !done, "a search stopped by FUSE_VALID stays off without DONE");
        @(negedge tclk) fuse_valid = 1'b0;

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
