// ============================================================================
// trim_sar.sv  Successive-approximation search for the output trim code
// ============================================================================
`timescale 1ns / 1ps

module trim_sar (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CMP,
    output logic [4:0] D,
    output logic       DONE,
    output logic       CLK_EN,
    output logic       RSTB
);

    // Each bit takes three rising edges: the trial code is applied on the
    // first, the comparator decides on the falling edge before the third, and
    // the third takes the decision and applies the next trial bit.
    localparam logic [1:0] LAST_PHASE = 2'd2;

    logic [1:0] phase;
    logic [4:0] trial;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            D     <= 5'b10000;
            trial <= 5'b10000;
            phase <= 2'd0;
            DONE  <= 1'b0;
        end else if (!DONE) begin
            if (phase == LAST_PHASE) begin
                phase <= 2'd0;
                D     <= (CMP ? (D & ~trial) : D) | (trial >> 1);
                trial <= trial >> 1;
                DONE  <= trial[0];
            end else begin
                phase <= phase + 2'd1;
            end
        end
    end

    // The comparator clock stays off in reset, so whether CLK runs during reset
    // or starts at release, the comparator's first kickback on REF comes at release.
    assign CLK_EN = RST_N & ~DONE;
    assign RSTB   = RST_N;

endmodule
