`timescale 1ns / 1ps

module scalp_ctrl_tb;

    `include "phase_timing.svh"
    localparam real    SUPPLY    = 1.08;

    // periods counted from the first clk edge with run high
    localparam int FIRST_DECISION = 16;
    localparam int LAST_DECISION  = 20;
    localparam int DONE_PERIOD    = 21;

    // periods counted from the rising edge of rst_n
    localparam int DONE_LATEST  = 23;
    localparam int DONE_LIMIT   = 40;
    localparam int HELD_PERIODS = 5;

    real  vin, vcm, vdd, vout, idd;
    logic clk = 1'b0, ph1 = 1'b0, ph2 = 1'b0, ph1e = 1'b0, ph2e = 1'b0;
    logic rst_n = 1'b1;
    logic cal_done, cal, cmp, half;
    logic [4:0] trim;

    real    step_mv, half_mv;
    real    release_delay[9];
    int     failures = 0;
    int     x_outputs = 0;
    int     codes_tested = 0;
    int     active = 0;
    int     since_reset = 0;
    int     releases = 0;
    bit     started = 1'b0;
    bit     gap_before_ph1 = 1'b1;
    bit     gap_before_ph2 = 1'b0;
    longint now_ps = 0;

    scalp_model dut (.*);

    // clock and phases
    task automatic edge_at(input longint time_ps);
        #((time_ps - now_ps) / 1000.0);
        now_ps = time_ps;
    endtask

    initial
        for (longint start = 0; ; start += PERIOD_PS) begin
            edge_at(start + CLK_RISE);
            clk = 1'b1;
            edge_at(start + PH1_RISE);
            ph1 = 1'b1;
            ph1e = 1'b1;
            edge_at(start + PH1E_FALL);
            ph1e = 1'b0;
            edge_at(start + PH1_FALL);
            ph1 = 1'b0;
            edge_at(start + CLK_FALL);
            clk = 1'b0;
            edge_at(start + PH2_RISE);
            ph2 = 1'b1;
            ph2e = 1'b1;
            edge_at(start + PH2E_FALL);
            ph2e = 1'b0;
            edge_at(start + PH2_FALL);
            ph2 = 1'b0;
        end

    always @(negedge ph2) gap_before_ph1 = 1'b1;
    always @(posedge ph1) gap_before_ph1 = 1'b0;
    always @(negedge ph1) gap_before_ph2 = 1'b1;
    always @(posedge ph2) gap_before_ph2 = 1'b0;

    // period counts
    always @(posedge clk) begin
        #1;
        active = dut.ctrl.run ? active + 1 : 0;
        since_reset = rst_n ? since_reset + 1 : 0;
    end

    always @(negedge rst_n) begin
        active = 0;
        since_reset = 0;
    end

    function automatic bit at_reset_state();
        return cal === 1'b1 && cal_done === 1'b0 && half === 1'b0 && trim === 5'd0 && dut.ctrl.run === 1'b0
               && dut.ctrl.selp === 1'b0 && dut.ctrl.seln === 1'b0 && dut.ctrl.cfsel === 1'b0
               && dut.ctrl.decide === 1'b0;
    endfunction

    // unknown outputs
    // every edge is sampled 1 ps late, once the logic has settled on it
    always @(clk or ph1 or ph2 or rst_n) begin
        #0.001;
        if (started) begin
            if (^{trim, half, cal, cal_done, cmp, dut.ctrl.run, dut.ctrl.selp, dut.ctrl.seln, dut.ctrl.cfsel,
                  dut.ctrl.decide} === 1'bx || vout != vout)
                x_outputs++;
            if (cal !== ~cal_done) begin
                $display("fail: cal %b with cal_done %b at %0t", cal, cal_done, $time);
                failures++;
            end
        end
    end

    always @(negedge rst_n) begin
        #0.001;
        if (!at_reset_state()) begin
            $display("fail: outputs not reset by rst_n at %0t", $time);
            failures++;
        end
    end

    // selects change only in their own gaps
    always @(dut.ctrl.selp)
        if (started && rst_n && !gap_before_ph1) begin
            $display("fail: selp changed outside the gap before ph1 at %0t", $time);
            failures++;
        end
    always @(dut.ctrl.seln or dut.ctrl.cfsel)
        if (started && rst_n && !gap_before_ph2) begin
            $display("fail: seln or cfsel changed outside the gap before ph2 at %0t", $time);
            failures++;
        end
    always @(dut.ctrl.trim or dut.ctrl.half)
        if (started && rst_n && !gap_before_ph2) begin
            $display("fail: trim or half changed outside the gap before ph2 at %0t", $time);
            failures++;
        end

    // trim only in the search, half only once
    always @(trim)
        if (started && rst_n && (active <= FIRST_DECISION || active > DONE_PERIOD)) begin
            $display("fail: trim changed to %0d in active period %0d", $signed(trim), active);
            failures++;
        end
    always @(half)
        if (started && rst_n && (half !== 1'b1 || active != DONE_PERIOD)) begin
            $display("fail: half changed to %b in active period %0d", half, active);
            failures++;
        end

    // cal_done and cal together in the done period
    always @(posedge cal_done)
        if (started && (active != DONE_PERIOD || since_reset > DONE_LATEST)) begin
            $display("fail: cal_done rose in active period %0d, period %0d after rst_n", active, since_reset);
            failures++;
        end

    // strobe enable in the decision periods only, steady through ph2
    always @(negedge ph2e)
        if (started && dut.ctrl.decide !== (active >= FIRST_DECISION && active <= LAST_DECISION)) begin
            $display("fail: decide %b in active period %0d", dut.ctrl.decide, active);
            failures++;
        end
    always @(dut.ctrl.decide)
        if (started && rst_n && ph2) begin
            $display("fail: decide changed while ph2 is high at %0t", $time);
            failures++;
        end

    function automatic int bin(input real offset_mv);
        int code;
        code = int'($ceil(offset_mv / step_mv)) - 1;
        return code < -16 ? -16 : code > 15 ? 15 : code;
    endfunction

    // rst_n is released at a different point of the period each time, in ph1, ph2 and both gaps
    task automatic release_reset();
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #(release_delay[releases % $size(release_delay)]);
        releases++;
        if (!at_reset_state()) begin
            $display("fail: outputs not at their reset state");
            failures++;
        end
        rst_n = 1'b1;
    endtask

    task automatic interrupt(input real offset_mv, input int period, input real delay);
        dut.offset = offset_mv * 1e-3;
        release_reset();
        while (active != period && since_reset < DONE_LIMIT) begin
            @(posedge clk);
            #2;
        end
        #(delay);
        if (active != period || cal_done !== 1'b0) begin
            $display("fail: search not running in active period %0d", period);
            failures++;
        end
        rst_n = 1'b0;
    endtask

    task automatic search(input real offset_mv, input int expected, input bit in_range, output bit passed);
        int  trial[5];
        int  code, failures_before, done_period;
        real level_mv, predicted_mv;

        // expected trial codes, setting a bit lowers vout
        code = 0;
        for (int index = 0; index < 5; index++) begin
            code |= 16 >> index;
            trial[index] = code - 16;
            if (!(offset_mv - step_mv * trial[index] > 0.0))
                code &= ~(16 >> index);
        end

        failures_before = failures;
        dut.offset = offset_mv * 1e-3;
        release_reset();

        // one strobe a period, checked just after it
        while (active < DONE_PERIOD && since_reset < DONE_LIMIT) begin
            @(negedge ph2e);
            #1;
            if (active < FIRST_DECISION && (trim !== 5'd0 || half !== 1'b0)) begin
                $display("fail: trim %0d half %b in active period %0d, before the search", $signed(trim), half, active);
                failures++;
            end
            if (active >= FIRST_DECISION && active <= LAST_DECISION && int'($signed(trim)) != trial[active - FIRST_DECISION]) begin
                $display("fail: offset %.3f mV, trial code %0d in active period %0d (expected %0d)",
                         offset_mv, $signed(trim), active, trial[active - FIRST_DECISION]);
                failures++;
            end
        end
        done_period = since_reset;

        // trimmed output as the sar load reads it
        predicted_mv = offset_mv - step_mv * expected - half_mv;
        level_mv = 0.0;
        for (int period = 0; period < HELD_PERIODS; period++) begin
            @(negedge ph1);
            level_mv = (vout - vcm) * 1e3;
            if (cal_done !== 1'b1 || cal !== 1'b0 || half !== 1'b1 || int'($signed(trim)) != expected
                || in_range && (level_mv < -step_mv / 2.0 || level_mv > step_mv / 2.0)
                || level_mv < predicted_mv - 0.1 * step_mv || level_mv > predicted_mv + 0.1 * step_mv) begin
                $display("fail: offset %.3f mV gave code %0d half %b (expected %0d), output %.3f mV (expected %.3f mV), cal_done in period %0d after rst_n",
                         offset_mv, $signed(trim), half, expected, level_mv, predicted_mv, done_period);
                failures++;
                break;
            end
        end

        passed = failures == failures_before;
    endtask

    initial begin
        bit passed, all_passed;
        real fractions[4];

        fractions = '{0.05, 0.35, 0.65, 0.95};
        release_delay = '{833.0, 1786.0, 2738.0, 3690.0, 4140.0, 4643.0, 5595.0, 6548.0, 8270.0};
        vdd = SUPPLY;
        vcm = SUPPLY / 2.0;
        vin = vcm;

        // reset just after time zero, so that both simulators see its edge
        #1 rst_n = 1'b0;
        started = 1'b1;
        step_mv = dut.dac_b0 * vdd / dut.cf_a * 1e3;
        half_mv = dut.dac_h * vcm / dut.cf_a * 1e3;

        // reset asserted again during a search, before and between decisions
        interrupt(9.0, 8, 1000.0);
        search(-7.3, bin(-7.3), 1'b1, passed);
        interrupt(9.0, 16, 4150.0);
        search(5.1, bin(5.1), 1'b1, passed);
        interrupt(-21.7, 18, 5000.0);
        search(27.9, bin(27.9), 1'b1, passed);
        interrupt(27.9, 20, 10.0);
        search(-0.9, bin(-0.9), 1'b1, passed);

        // every code, trimmed outputs of both signs
        for (int code = -16; code <= 15; code++) begin
            all_passed = 1'b1;
            foreach (fractions[index]) begin
                search(step_mv * (code + fractions[index]), code, 1'b1, passed);
                all_passed &= passed;
            end
            codes_tested += all_passed;
        end

        // out-of-range offsets saturate
        search(-40.0, -16, 1'b0, passed);
        search(-16.3 * step_mv, -16, 1'b0, passed);
        search(16.3 * step_mv, 15, 1'b0, passed);
        search(40.0, 15, 1'b0, passed);

        if (dut.failures > 0) begin
            $display("fail: %0d model transfers did not converge", dut.failures);
            failures += dut.failures;
        end

        $display("failures = %0d", failures);
`ifndef VERILATOR
        $display("x_outputs = %0d", x_outputs);
`endif
        $display("codes_tested = %0d", codes_tested);
        $finish(0);
    end

endmodule
