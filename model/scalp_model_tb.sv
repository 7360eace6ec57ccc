`timescale 1ns / 1ps

module scalp_model_tb;

    `include "phase_timing.svh"
    localparam real    PI        = 3.14159265358979323846;

    real  vin, vcm, vdd, vout, idd;
    logic clk = 1'b0, ph1 = 1'b0, ph2 = 1'b0, ph1e = 1'b0, ph2e = 1'b0;
    logic rst_n = 1'b1;
    logic cal_done, cal, cmp, half;
    logic [4:0] trim;

    string  mode = "step";
    string  out = "model.dat";
    real    step_at = 30.75, step_v = -0.3;
    real    tone_v = 0.2, tone_hz = 1000.0, tone_from = 29.75;
    int     periods = 145;
    real    supply = 1.2;
    real    omega;

    longint now_ps = 0;
    real    vin_sampled = 0.0;
    int     file;
    int     unknown = 0;

    scalp_model dut (.*);

    task automatic setting(input string name, inout real value);
        string text, rest;
        real   number;
        if ($value$plusargs({name, "=%s"}, text)) begin
            if ($sscanf(text, "%f", number) != 1 || $sscanf(text, "%f%s", number, rest) == 2)
                $fatal(1, "+%s=%s is not a number", name, text);
            value = number;
        end
    endtask

    // the tone's angular frequency is kept in a variable, because Verilator regroups constants in a product
    // and would round the phase differently from Icarus
    function automatic real source(input longint time_ps);
        real seconds, time_periods;
        seconds = time_ps * 1e-12;
        time_periods = real'(time_ps) / real'(PERIOD_PS);
        if (mode == "step")
            return time_periods >= step_at ? vcm + step_v : vcm;
        if (mode == "tone")
            return time_periods >= tone_from ? vcm + tone_v * $sin(omega * seconds) : vcm;
        return vcm;
    endfunction

    // vin is refreshed at every edge, so the model reads it at the instant of its own sampling edge
    task automatic edge_at(input longint time_ps);
        #((time_ps - now_ps) / 1000.0);
        now_ps = time_ps;
        vin = source(now_ps);
    endtask

    // rst_n starts high and drops after time 0, so the control flops see the same reset edge in
    // both simulators
    initial begin
        #1 rst_n = 1'b0;
        #(1.25 * PERIOD_NS + 0.1 - 1.0) rst_n = 1'b1;
    end

    initial begin
        real count;
        count = periods;
        void'($value$plusargs("mode=%s", mode));
        void'($value$plusargs("out=%s", out));
        setting("vdd", supply);
        setting("step_at", step_at);
        setting("step_v", step_v);
        setting("tone_v", tone_v);
        setting("tone_hz", tone_hz);
        setting("tone_from", tone_from);
        setting("periods", count);
        periods = int'(count);
        if (mode != "step" && mode != "tone" && mode != "hold")
            $fatal(1, "+mode=%s is not step, tone or hold", mode);

        omega = 2.0 * PI * tone_hz;
        vdd = supply;
        vcm = supply / 2.0;
        vin = source(0);
        file = $fopen(out, "w");
        if (file == 0)
            $fatal(1, "cannot write %s", out);
        $fdisplay(file, "time_s vin vout trim half cal_done cmp idd_ua");

        for (int period = 0; period < periods; period++) begin
            longint start;
            start = period * PERIOD_PS;

            edge_at(start + CLK_RISE);
            clk = 1'b1;
            edge_at(start + PH1_RISE);
            ph1 = 1'b1;
            ph1e = 1'b1;
            edge_at(start + PH1E_FALL);
            ph1e = 1'b0;
            vin_sampled = vin - vcm;

            // sample row, vout as the sar load holds it
            edge_at(start + PH1_FALL);
            ph1 = 1'b0;
            if ((^{trim, half, cal_done, cmp}) === 1'bx || vout != vout)
                unknown++;
            $fdisplay(file, "%.12e %.12e %.12e %0d %0d %0d %0d %.12e", now_ps * 1e-12, vin_sampled, vout - vcm,
                      $signed(trim), half, cal_done, cmp, idd);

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

        $fclose(file);
        $display("model_failures = %0d", dut.failures + unknown);
        $finish;
    end

endmodule
