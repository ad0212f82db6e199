// ============================================================================
// trim_ctrl.sv -- output-stage bias trim search and code select
// ============================================================================

`timescale 1ns/1ps

module trim_ctrl (
    input  logic       tclk,
    input  logic       trst_n,
    input  logic       tstart,
    input  logic       cmp,
    input  logic [4:0] fuse,
    input  logic       fuse_valid,
    output logic [4:0] code,
    output logic       done,
    output logic       trim_on
);

    localparam logic [4:0] MID_CODE = 5'b10000;

    logic       searching;
    logic       settling;
    logic [4:0] trial;
    logic [4:0] result;

    // search sequencer
    // The first cycle after TSTART only settles the replica and comparator,
    // so DONE rises six TCLK cycles after TSTART is sampled.
    always_ff @(posedge tclk or negedge trst_n) begin
        if (!trst_n) begin
            searching <= 1'b0;
            settling  <= 1'b0;
            trial     <= 5'b00000;
            result    <= MID_CODE;
            done      <= 1'b0;
        end else if (!searching) begin
            if (tstart && !fuse_valid) begin
                searching <= 1'b1;
                settling  <= 1'b1;
                trial     <= 5'b10000;
                result    <= 5'b10000;
                done      <= 1'b0;
            end
        end else if (fuse_valid) begin
            searching <= 1'b0;
            settling  <= 1'b0;
            trial     <= 5'b00000;
        end else if (settling) begin
            settling <= 1'b0;
        end else begin
            // CMP high: the replica exceeds I_TRIM, so the bit under test is cleared
            result <= (cmp ? result & ~trial : result) | (trial >> 1);
            trial  <= trial >> 1;
            if (trial == 5'b00001) begin
                searching <= 1'b0;
                done      <= 1'b1;
            end
        end
    end

    // code select and replica enable
    assign code    = fuse_valid ? fuse : result;
    assign trim_on = searching & ~fuse_valid;

endmodule
