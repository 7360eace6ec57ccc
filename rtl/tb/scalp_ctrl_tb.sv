`timescale 1ns / 1ps

module scalp_ctrl_tb;

    localparam real PERIOD = 8333.333;
    localparam real GAP    = 50.0;
    // cal_done rises on clk falling after edge 36, so the loop below first sees it at edge 37
    localparam int  CAL_EDGES = 37;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp = 1'b0;
    logic       ph1 = 1'b0;
    logic       ph2 = 1'b0;
    logic       run, selp, seln, cfsel, half, cal, cal_done, decide;
    logic [4:0] trim;

    real offset_mv = 0.0;
    real vout_mv;
    int  failures = 0;
    int  x_outputs = 0;
    int  codes_tested = 0;
    int  edges;
    int  active = 0;

    scalp_ctrl dut (.*);

    // clock and phases
    always begin
        clk = 1'b1;
        #(GAP) ph1 = 1'b1;
        #(PERIOD / 2 - 2 * GAP) ph1 = 1'b0;
        #(GAP) clk = 1'b0;
        #(GAP) ph2 = 1'b1;
        #(PERIOD / 2 - 2 * GAP) ph2 = 1'b0;
        #(GAP);
    end

    // output stage and comparator model
    // a code set on clk falling enters in that ph2 and is decided when ph2e falls; the latch
    // output is unknown while it evaluates, so a decision registered too early reads x
    always @(posedge ph2) begin
        vout_mv = offset_mv - 2.0 * $signed(trim) - 1.0 * half;
        cmp <= 1'bx;
    end
    always @(negedge ph2)
        cmp <= vout_mv > 0.0;

    // unknown outputs
    always @(posedge clk or negedge clk or negedge rst_n or posedge rst_n)
        if ($time > 0 && ^{run, selp, seln, cfsel, trim, half, cal, cal_done, decide} === 1'bx)
            x_outputs++;

    // selects change only in their own gaps
    always @(selp)
        if (ph1) begin
            $display("fail: selp changed while ph1 is high at %0t", $time);
            failures++;
        end
    always @(seln or cfsel)
        if (ph2) begin
            $display("fail: seln or cfsel changed while ph2 is high at %0t", $time);
            failures++;
        end
    always @(trim or half)
        if (rst_n && (ph1 || ph2 || clk)) begin
            $display("fail: trim or half changed outside the gap before ph2 at %0t", $time);
            failures++;
        end

    // strobe enable in the decision periods only, steady through ph2
    always @(posedge clk)
        #1 active = run ? active + 1 : 0;
    always @(negedge ph2)
        if (decide !== (active >= 30 && active <= 34)) begin
            $display("fail: decide %b in active period %0d", decide, active);
            failures++;
        end
    always @(decide)
        if (ph2) begin
            $display("fail: decide changed while ph2 is high at %0t", $time);
            failures++;
        end

    task automatic release_reset(input real phase);
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #(phase * PERIOD);
        if (!cal || cal_done || half || trim != 0 || run || decide) begin
            $display("fail: outputs not at their reset state");
            failures++;
        end
        rst_n = 1'b1;
    endtask

    task automatic search(input real offset, input int expected, input bit in_range, output bit passed);
        real residual;
        offset_mv = offset;
        release_reset(0.1 + 0.8 * ((expected + 16) % 7) / 7.0);
        edges = 0;
        while (!cal_done && edges < 60) begin
            @(posedge clk);
            #1 edges++;
            if (edges > 2 && edges <= 32 && trim != 0) begin
                $display("fail: trim %0d before the search", $signed(trim));
                failures++;
            end
            if (edges == 36 && half || edges == 37 && !half) begin
                $display("fail: half not set on clk falling of period 35");
                failures++;
            end
        end
        residual = offset - 2.0 * $signed(trim) - 1.0 * half;
        passed = edges == CAL_EDGES && cal == 1'b0 && half == 1'b1 && $signed(trim) == expected
                 && (!in_range || residual >= -1.0 && residual <= 1.0);
        if (!passed) begin
            $display("fail: offset %.2f mV gave code %0d (expected %0d), residual %.2f mV, cal_done after %0d edges",
                     offset, $signed(trim), expected, residual, edges);
            failures++;
        end

        // half and code hold until the next reset
        repeat (3) @(posedge clk);
        if (!half || !cal_done || $signed(trim) != expected) begin
            $display("fail: result not held after calibration");
            failures++;
        end
    endtask

    initial begin
        bit passed, all_passed;

        // reset from time zero, then a reset mid-search
        rst_n = 1'b0;
        offset_mv = 9.0;
        release_reset(0.5);
        repeat (32) @(posedge clk);
        release_reset(0.3);

        // every code, offsets of both signs inside each bin
        for (int code = -16; code <= 15; code++) begin
            all_passed = 1'b1;
            for (int step = 0; step < 3; step++) begin
                search(2.0 * code + 0.3 + 0.7 * step, code, 1'b1, passed);
                all_passed &= passed;
            end
            codes_tested += all_passed;
        end

        // out-of-range offsets saturate
        search(-40.0, -16, 1'b0, passed);
        search(40.0, 15, 1'b0, passed);

        $display("failures = %0d", failures);
        $display("x_outputs = %0d", x_outputs);
        $display("codes_tested = %0d", codes_tested);
        $finish;
    end

endmodule
