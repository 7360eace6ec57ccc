`timescale 1ns / 1ps

module scalp_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       run,
    output logic       selp,
    output logic       seln,
    output logic       cfsel,
    output logic [4:0] trim,
    output logic       half,
    output logic       cal,
    output logic       cal_done,
    output logic       decide
);

    localparam int FIRST_DECISION = 16;
    localparam int LAST_DECISION  = 20;
    localparam int DONE_PERIOD    = 21;

    logic       sync;
    logic [4:0] period;
    logic [4:0] code;
    logic       decision;

    // reset synchronizer, second flop is run
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sync <= 1'b0;
            run  <= 1'b0;
        end else begin
            sync <= 1'b1;
            run  <= sync;
        end

    // period count, 1 in the first active period
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            period <= '0;
        else if (sync && period != DONE_PERIOD)
            period <= period + 5'd1;

    // rising-edge outputs
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            selp <= 1'b0;
        else if (run)
            selp <= ~selp;

    // strobe enable, high through the decision periods
    // it is registered one edge ahead of period, so it changes only on clk rising and never glitches
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            decide <= 1'b0;
        else
            decide <= sync && period >= FIRST_DECISION - 1 && period < LAST_DECISION;

    // the latch is strobed when ph2e falls, so the decision of period p is taken here at the
    // start of period p + 1 and acts from the ph2 of that period
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            decision <= 1'b0;
        else if (period >= FIRST_DECISION && period <= LAST_DECISION)
            decision <= cmp;

    // falling-edge outputs and the search
    // code is offset binary (trim + 16), so setting a bit always lowers vout
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            seln     <= 1'b0;
            cfsel    <= 1'b0;
            code     <= 5'b10000;
            half     <= 1'b0;
            cal_done <= 1'b0;
        end else if (run) begin
            seln  <= ~seln;
            cfsel <= ~cfsel;
            if (period > FIRST_DECISION && period <= DONE_PERIOD && !cal_done) begin
                code[DONE_PERIOD - period] <= decision;
                if (period != DONE_PERIOD)
                    code[DONE_PERIOD - period - 1] <= 1'b1;
                else begin
                    half     <= 1'b1;
                    cal_done <= 1'b1;
                end
            end
        end

    assign trim = {~code[4], code[3:0]};
    assign cal  = ~cal_done;

endmodule
