// ============================================================================
// tb_trim_sar.sv  Self-checking testbench of the trim search
// ============================================================================
`timescale 1ns / 1ps

module tb_trim_sar;

    localparam real PERIOD_NS   = 1000.0;
    localparam real REF_V       = 0.9;
    localparam int  DONE_CYCLES = 15;
    localparam int  DONE_LIMIT  = 17;

    // OUT follows a new code as a first-order step with the adaptive stage's
    // output time constant at its slowest corner, R_out times 2 pF and wiring.
    localparam real TAU_NS      = 450.0;

    // comparator offset, the design's 3-sigma bound, applied with both signs
    localparam real OFFSET_V    = 0.012;

    // a decision comes 2.5 clock periods after its trial code
    localparam real DECIDE_NS   = 2500.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp = 1'bx;
    logic [4:0] code;
    logic       done, clk_en, rstb;

    int  failures = 0;
    int  unknown_outputs = 0;
    bit  watch_unknown = 1'b0;

    real untrimmed_v = 0.9;
    real lsb_v = 0.02;
    real offset_v = 0.0;
    real out_start = 0.9;
    real out_target = 0.9;
    realtime out_since = 0;
    bit  cmp_random = 1'b0;

    trim_sar dut (
        .CLK(clk), .RST_N(rst_n), .CMP(cmp),
        .D(code), .DONE(done), .CLK_EN(clk_en), .RSTB(rstb)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Analog side: DAC into the output, comparator on the falling edge
    // ------------------------------------------------------------------------
    function automatic real level(input real untrimmed, input real lsb, input int value);
        return untrimmed + (value - 16) * lsb;
    endfunction

    function automatic real out_now();
        return out_target + (out_start - out_target) * $exp(-($realtime - out_since) / TAU_NS);
    endfunction

    always @(code or untrimmed_v or lsb_v) begin
        out_start = out_now();
        out_target = level(untrimmed_v, lsb_v, code);
        out_since = $realtime;
    end

    always @(negedge clk) begin
        if (cmp_random) cmp <= #50 $urandom_range(1, 0);
        else if (rstb === 1'b1) cmp <= #50 (out_now() + offset_v > REF_V);
    end

    // ------------------------------------------------------------------------
    // Unknown outputs, from the first reset onward
    // ------------------------------------------------------------------------
    function automatic bit outputs_known();
        return ^{code, done, clk_en, rstb} !== 1'bx;
    endfunction

    always @(clk or rst_n or code or done or clk_en or rstb) begin
        #1;
        if (watch_unknown && !outputs_known()) begin
            unknown_outputs++;
            if (unknown_outputs <= 5) $display("unknown output at %t: D=%b DONE=%b CLK_EN=%b RSTB=%b",
                     $time, code, done, clk_en, rstb);
        end
    end

    task automatic fail(input string what);
        failures++;
        if (failures <= 20) $display("FAIL at %t: %s", $time, what);
    endtask

    // ------------------------------------------------------------------------
    // Expected code: the highest whose level is not above REF
    // ------------------------------------------------------------------------
    function automatic int best_code(input real untrimmed, input real lsb, input real threshold);
        int best = 0;
        for (int value = 0; value < 32; value++)
            if (!(level(untrimmed, lsb, value) > threshold)) best = value;
        return best;
    endfunction

    // What is left of the largest trial step when the comparator decides: a
    // level within it of the threshold may go either way.
    function automatic real settling(input real lsb);
        return 16 * lsb * $exp(-DECIDE_NS / TAU_NS) + 1e-6;
    endfunction

    // ------------------------------------------------------------------------
    // One search: reset, release, follow it to DONE and after
    // ------------------------------------------------------------------------
    task automatic search(input real untrimmed, input real lsb, input real offset);
        int lowest, highest, cycles, frozen;
        real threshold;
        untrimmed_v = untrimmed;
        lsb_v = lsb;
        offset_v = offset;
        cmp_random = 1'b0;

        @(negedge clk);
        #200 rst_n = 1'b0;
        #100;
        if (code !== 5'd16 || done !== 1'b0 || clk_en !== 1'b0 || rstb !== 1'b0)
            fail($sformatf("in reset D=%b DONE=%b CLK_EN=%b RSTB=%b", code, done, clk_en, rstb));
        repeat (3) @(posedge clk);
        #300 rst_n = 1'b1;
        #10;
        if (rstb !== 1'b1) fail("RSTB low after release");

        cycles = 0;
        while (done !== 1'b1 && cycles < 40) begin
            @(posedge clk);
            cycles++;
            #10;
            if (done !== 1'b1 && clk_en !== 1'b1) fail("CLK_EN low before DONE");
        end

        threshold = REF_V - offset;
        lowest = best_code(untrimmed, lsb, threshold - settling(lsb));
        highest = best_code(untrimmed, lsb, threshold + settling(lsb));
        if (done !== 1'b1) fail("no DONE");
        else if (cycles != DONE_CYCLES || cycles > DONE_LIMIT)
            fail($sformatf("DONE after %0d cycles", cycles));
        if (^code === 1'bx || code < lowest || code > highest)
            fail($sformatf("untrimmed %.3f V, LSB %.1f mV, offset %.1f mV: code %0d, best %0d to %0d",
                           untrimmed, lsb * 1e3, offset * 1e3, code, lowest, highest));
        if (clk_en !== 1'b0) fail("CLK_EN high at DONE");

        // after DONE the comparator output is noise: nothing may move
        frozen = code;
        cmp_random = 1'b1;
        repeat (12) begin
            @(posedge clk);
            #10;
            if (code !== frozen[4:0] || done !== 1'b1 || clk_en !== 1'b0 || rstb !== 1'b1)
                fail($sformatf("after DONE D=%b DONE=%b CLK_EN=%b", code, done, clk_en));
        end
        cmp_random = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        int searches;
        searches = 0;
        $timeformat(-9, 0, " ns", 0);

        // power-up with unknown state and comparator, then the first reset
        repeat (2) @(posedge clk);
        #300 rst_n = 1'b0;
        watch_unknown = 1'b1;
        #1;
        if (!outputs_known()) fail("outputs unknown right after reset assertion");
        repeat (2) @(posedge clk);

        // every level and step
        for (int step = 0; step <= 8; step++) begin
            for (int distance = -700; distance <= 700; distance += 7) begin
                search(REF_V + distance * 1e-3, (10 + 2.5 * step) * 1e-3,
                       (distance % 2 == 0) ? OFFSET_V : -OFFSET_V);
                searches++;
            end
        end

        // exact ties: a level equal to REF reads as not above
        search(REF_V - 3 * 0.02, 0.02, 0.0);
        search(REF_V + 0.5, 0.02, 0.0);
        search(REF_V - 0.7, 0.02, 0.0);
        searches += 3;

        // reset in the middle of a search
        untrimmed_v = REF_V + 0.1;
        @(negedge clk);
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #300 rst_n = 1'b1;
        repeat (7) @(posedge clk);
        #400 rst_n = 1'b0;
        #1;
        if (code !== 5'd16 || done !== 1'b0 || clk_en !== 1'b0 || rstb !== 1'b0)
            fail("asynchronous reset did not restore code 16");
        repeat (2) @(posedge clk);
        #300 rst_n = 1'b1;
        repeat (20) @(posedge clk);
        #10;
        if (done !== 1'b1 || code !== best_code(untrimmed_v, lsb_v, REF_V - offset_v))
            fail("search after a mid-search reset");

        $display("searches = %0d", searches);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
