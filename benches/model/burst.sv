// Model bench: the self-test sequencer runs its 64-pulse burst on the channel model.
`timescale 1ns / 1ps

module burst;

    parameter PARAMS = "";
    parameter real ITH = 1e-6;       // threshold near 1 fC
    parameter int CODE = 8;
    parameter real ILEAK = 1e-9;
    parameter real TIMEOUT_US = 400.0;

    real vdd, vss, in, tp_hi, tp_lo, ith, out, tout;
    logic inj_sel, ten, hit;
    logic [3:0] tp_code;
    logic clk, rst_n, start, long;
    logic busy, done, flag;
    int hits;

    tilpz_model #(.PARAMS(PARAMS)) channel (
        .vdd(vdd), .vss(vss), .in(in), .tp_hi(tp_hi), .tp_lo(tp_lo), .inj_sel(inj_sel), .inj_en(1'b1), .ith(ith),
        .tp_code(tp_code), .hit(hit), .out(out), .tout(tout), .ten(ten));

    selftest sequencer (
        .clk(clk), .rst_n(rst_n), .start(start), .long(long), .inj_sel(inj_sel), .hit(hit),
        .busy(busy), .done(done), .flag(flag));

    // 40 MHz
    initial clk = 1'b0;
    always #12.5 clk = !clk;

    always @(posedge hit) hits++;

    // 4 fC per edge: 40 mV into Cinj
    initial begin
        vdd = 1.8;
        vss = 0.0;
        in = ILEAK;
        tp_hi = 0.5;
        tp_lo = 0.46;
        ith = ITH;
        ten = 1'b0;
        tp_code = 4'(CODE);
        long = 1'b1;
        start = 1'b0;
        hits = 0;
        rst_n = 1'b0;
        #100 rst_n = 1'b1;
        #1000 start = 1'b1;
        #100 start = 1'b0;
    end

    initial begin
        fork
            wait (done === 1'b1);
            #(TIMEOUT_US * 1000.0);
        join_any
        if (done !== 1'b1) begin
            $display("burst: done never came, %0d hits", hits);
            $fatal(1, "burst: no done");
        end
        $display("burst_flag %0d %0d", flag, hits);
        $finish;
    end

endmodule
