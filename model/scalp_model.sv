`timescale 1ps / 1ps

module scalp_model (
    input  real        vin, vcm, vdd,
    input  logic       clk, ph1, ph2, ph1e, ph2e, rst_n,
    output real        vout, idd,
    output logic       cal_done, cal, cmp, half,
    output logic [4:0] trim
);

    localparam int    MAX_ITERATIONS = 50;
    localparam real   TOLERANCE      = 1e-9;
    localparam int    REPORTED       = 10;

    // capacitors (fF)
    real d_p = 5400.0, d_n = 5400.0;
    real g = 400.0;
    real c_p = 400.0, c_n = 400.0;
    real a_p0 = 800.0, a_p1 = 800.0, a_n0 = 800.0, a_n1 = 800.0;
    real b_p = 5000.0, b_n = 5000.0;
    real f_p = 800.0, f_n = 800.0;
    real cs = 600.0;
    real cf_a = 1200.0, cf_b = 1200.0;
    real cx = 1600.0;
    real dac_b0 = 2.22, dac_b1 = 4.44, dac_b2 = 8.88, dac_b3 = 17.76;
    real dac_s = 35.52, dac_f = 35.52, dac_h = 2.22;
    real par_s1 = 0.0, par_s2 = 0.0, par_s3 = 0.0;

    // amplifiers, references and comparator
    real   ota_gain = 1e6;
    string ota_curve = "";
    real   ota_offset_mv = 0.0;
    real   tau1_ns = 250.0, tau2_ns = 250.0, tau3_ns = 250.0;
    real   d_ref_mv = 0.0;
    real   cmp_offset_mv = 0.0, cmp_resolution_mv = 0.0;
    real   offset_mv = 0.0;
    real   idd_ua = 31.0, idd_cal_ua = 4.0;

    real curve_level[$];
    real curve_error[$];
    real ota_offset, d_ref, cmp_offset, cmp_resolution, offset;

    // held state
    real q_dp, q_dn, q_bp, q_bn;
    real held_ap[2], held_an[2];
    real held_cs;
    real e1_last, e2_last, e3_last;
    real v1p, v1n, v2p, v2n, v3;
    real vin_s;
    real vout_rel;
    longint rise1 = 0, rise2 = 0;
    int  failures = 0;

    logic run, selp, seln, cfsel, decide;

    scalp_ctrl ctrl (
        .clk, .rst_n, .cmp, .run, .selp, .seln, .cfsel, .trim, .half, .cal, .cal_done, .decide
    );

    assign vout = vcm + vout_rel;
    assign idd  = idd_ua + (cal ? idd_cal_ua : 0.0);

    // settings
    task automatic setting(input string name, inout real value);
        string text, rest;
        real   number;
        if ($value$plusargs({name, "=%s"}, text)) begin
            if ($sscanf(text, "%f", number) != 1 || $sscanf(text, "%f%s", number, rest) == 2)
                $fatal(1, "+%s=%s is not a number", name, text);
            value = number;
        end
    endtask

    task automatic read_curve(input string path);
        int    file, line_number;
        string line, first, rest;
        real   level, error;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "ota_curve %s cannot be opened", path);
        line_number = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;
            if (line.len() > 0 && line[line.len() - 1] == "\n")
                line = line.substr(0, line.len() - 2);
            if ($sscanf(line, "%s", first) < 1 || first[0] == "#")
                continue;
            if ($sscanf(line, "%f %f", level, error) != 2 || $sscanf(line, "%f %f %s", level, error, rest) == 3)
                $fatal(1, "%s:%0d: expected \"vout-vcm e\", found \"%s\"", path, line_number, line);
            if (curve_level.size() > 0 && level <= curve_level[curve_level.size() - 1])
                $fatal(1, "%s:%0d: output level %g does not ascend", path, line_number, level);
            curve_level.push_back(level);
            curve_error.push_back(error);
        end
        $fclose(file);
        if (curve_level.size() < 2)
            $fatal(1, "%s: fewer than two points", path);
    endtask

    // every plate at its reset level, outputs at vcm
    task automatic clear();
        q_dp = d_p * d_ref;
        q_dn = d_n * d_ref;
        q_bp = b_p * d_ref;
        q_bn = b_n * d_ref;
        held_ap = '{0.0, 0.0};
        held_an = '{0.0, 0.0};
        held_cs = 0.0;
        e1_last = d_ref;
        e2_last = d_ref;
        e3_last = d_ref;
        v1p = 0.0;
        v1n = 0.0;
        v2p = 0.0;
        v2n = 0.0;
        v3 = 0.0;
        vout_rel = 0.0;
    endtask

    initial begin
        setting("d_p", d_p);
        setting("d_n", d_n);
        setting("g", g);
        setting("c_p", c_p);
        setting("c_n", c_n);
        setting("a_p0", a_p0);
        setting("a_p1", a_p1);
        setting("a_n0", a_n0);
        setting("a_n1", a_n1);
        setting("b_p", b_p);
        setting("b_n", b_n);
        setting("f_p", f_p);
        setting("f_n", f_n);
        setting("cs", cs);
        setting("cf_a", cf_a);
        setting("cf_b", cf_b);
        setting("cx", cx);
        setting("dac_b0", dac_b0);
        setting("dac_b1", dac_b1);
        setting("dac_b2", dac_b2);
        setting("dac_b3", dac_b3);
        setting("dac_s", dac_s);
        setting("dac_f", dac_f);
        setting("dac_h", dac_h);
        setting("par_s1", par_s1);
        setting("par_s2", par_s2);
        setting("par_s3", par_s3);
        setting("ota_gain", ota_gain);
        setting("ota_offset_mv", ota_offset_mv);
        setting("tau1_ns", tau1_ns);
        setting("tau2_ns", tau2_ns);
        setting("tau3_ns", tau3_ns);
        setting("d_ref_mv", d_ref_mv);
        setting("cmp_offset_mv", cmp_offset_mv);
        setting("cmp_resolution_mv", cmp_resolution_mv);
        setting("offset_mv", offset_mv);
        setting("idd_ua", idd_ua);
        setting("idd_cal_ua", idd_cal_ua);
        if ($value$plusargs("ota_curve=%s", ota_curve) && ota_curve != "")
            read_curve(ota_curve);

        if (d_p <= 0.0 || d_n <= 0.0 || b_p <= 0.0 || b_n <= 0.0 || cf_a <= 0.0 || cf_b <= 0.0)
            $fatal(1, "integrating and feedback capacitors must be positive");
        if (ota_gain <= 0.0)
            $fatal(1, "ota_gain must be positive");
        if (tau1_ns < 0.0 || tau2_ns < 0.0 || tau3_ns < 0.0)
            $fatal(1, "settling time constants must not be negative");

        ota_offset     = ota_offset_mv * 1e-3;
        d_ref          = d_ref_mv * 1e-3;
        cmp_offset     = cmp_offset_mv * 1e-3;
        cmp_resolution = cmp_resolution_mv * 1e-3;
        offset         = offset_mv * 1e-3;
        cmp = 1'b0;
        clear();
    end

    // ota input error for a given output, both relative to their own references
    function automatic real input_error(input real level);
        int low, high, middle;
        if (curve_level.size() == 0)
            return ota_offset - level / ota_gain;
        low = 0;
        high = curve_level.size() - 1;
        if (level <= curve_level[low])
            return ota_offset + curve_error[low];
        if (level >= curve_level[high])
            return ota_offset + curve_error[high];
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (curve_level[middle] <= level)
                low = middle;
            else
                high = middle;
        end
        return ota_offset + curve_error[low] + (curve_error[high] - curve_error[low])
               * (level - curve_level[low]) / (curve_level[high] - curve_level[low]);
    endfunction

    // One charge balance on a summing island, c_total e - c_out v = charge, where c_total holds
    // every capacitor on the island and c_out those whose far plate is on the ota output.
    // The island voltage is taken from the charge again after settling, so an unsettled output
    // keeps the charge that was actually moved.
    task automatic transfer(input real c_total, c_out, charge, start, tau, settle,
                            input string name, output real level, island);
        real next, error;
        int  count;
        bit  converged;
        level = -charge / c_out;
        converged = 1'b0;
        for (count = 0; count < MAX_ITERATIONS && !converged; count++) begin
            error = input_error(level);
            next = (c_total * error - charge) / c_out;
            converged = (next - level < TOLERANCE) && (level - next < TOLERANCE);
            level = next;
        end
        if (!converged) begin
            failures++;
            if (failures <= REPORTED)
                $display("model: %s did not converge at %0.3f ns, output %g V", name, $time / 1000.0, level);
        end
        if (tau > 0.0)
            level = level + (start - level) * $exp(-settle / tau);
        island = (charge + c_out * level) / c_total;
    endtask

    // phase edges are timed in whole ps, so both simulators take the same settling time to the last bit
    always @(posedge ph1) rise1 = $time;
    always @(posedge ph2) rise2 = $time;

    always @(negedge run) clear();

    // positive half
    always @(negedge ph1e) if (run) begin : positive
        real settle, cap_a, held;
        settle = ($time - rise1) / 1000.0;
        vin_s = cal ? 0.0 : vin - vcm;

        // ota2
        cap_a = selp ? a_p0 : a_p1;
        held  = selp ? held_ap[0] : held_ap[1];
        transfer(b_p + cap_a + f_p + par_s2, b_p + f_p,
                 q_bp + cap_a * (d_ref - held) + f_p * d_ref + par_s2 * e2_last,
                 0.0, tau2_ns, settle, "ota2 positive", v2p, e2_last);
        q_bp = b_p * (e2_last - v2p);

        // ota1
        transfer(d_p + g + c_p + par_s1, d_p,
                 q_dp + g * (e1_last + vin_s) + c_p * (d_ref + v2p) + par_s1 * e1_last,
                 0.0, tau1_ns, settle, "ota1 positive", v1p, e1_last);
        q_dp = d_p * (e1_last - v1p);

        // samples for the next period and for ph2
        if (selp)
            held_ap[1] = v1p;
        else
            held_ap[0] = v1p;
        held_cs = v2p;
    end

    // negative half and output stage
    always @(negedge ph2e) if (run) begin : negative
        real settle, cap_a, held, cap_f, dac_charge;
        settle = ($time - rise2) / 1000.0;

        // ota2
        cap_a = seln ? a_n0 : a_n1;
        held  = seln ? held_an[0] : held_an[1];
        transfer(b_n + cap_a + f_n + par_s2, b_n + f_n,
                 q_bn + cap_a * (d_ref - held) + f_n * d_ref + par_s2 * e2_last,
                 0.0, tau2_ns, settle, "ota2 negative", v2n, e2_last);
        q_bn = b_n * (e2_last - v2n);

        // ota1, the same input sample with the other sign
        transfer(d_n + g + c_n + par_s1, d_n,
                 q_dn + g * (e1_last - vin_s) + c_n * (d_ref + v2n) + par_s1 * e1_last,
                 0.0, tau1_ns, settle, "ota1 negative", v1n, e1_last);
        q_dn = d_n * (e1_last - v1n);

        if (seln)
            held_an[1] = v1n;
        else
            held_an[0] = v1n;

        // trim dac bottom plates
        dac_charge = (dac_b0 + dac_b1 + dac_b2 + dac_b3 + dac_s + dac_f + dac_h) * d_ref
                   + (trim[0] ? dac_b0 * vdd : 0.0)
                   + (trim[1] ? dac_b1 * vdd : 0.0)
                   + (trim[2] ? dac_b2 * vdd : 0.0)
                   + (trim[3] ? dac_b3 * vdd : 0.0)
                   + (trim[4] ? 0.0 : dac_s * vdd)
                   - dac_f * vdd
                   + (half ? dac_h * vcm : 0.0);

        // ota3 onto the cleared feedback capacitor
        cap_f = cfsel ? cf_b : cf_a;
        transfer(cap_f + cs + dac_b0 + dac_b1 + dac_b2 + dac_b3 + dac_s + dac_f + dac_h + cx + par_s3, cap_f,
                 cap_f * d_ref + cs * (d_ref + v2n - held_cs) + dac_charge + (cx + par_s3) * e3_last,
                 v3, tau3_ns, settle, "ota3", v3, e3_last);
        vout_rel = v3 + offset;

        // comparator
        if (decide && (vout_rel + cmp_offset >= cmp_resolution || vout_rel + cmp_offset <= -cmp_resolution))
            cmp = vout_rel + cmp_offset > 0.0;
    end

endmodule
