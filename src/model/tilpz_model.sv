// Real-number model of one tilpz channel, stepped at a fixed time step.
`timescale 1ns / 1ps

module tilpz_model #(
    parameter PARAMS = "",
    parameter real STEP_NS = 1.0
) (
    input  real        vdd,
    input  real        vss,
    input  real        in,       // detector current leaving the input node, A (electrons positive)
    input  real        tp_hi,
    input  real        tp_lo,    // V
    input  logic       inj_sel,
    input  logic       inj_en,   // low: Cinj's bottom plate on vss
    input  real        ith,      // threshold current, A
    input  logic [3:0] tp_code,
    output logic       hit,
    output real        out,      // V, baseline at vref
    output real        tout,
    input  logic       ten
);

    real vref, cinj;
    logic tick;
    real i_rise, i_fall, i_enable;
    real v, i1, a, o;

    initial begin
        vref = tilpz_params::get(PARAMS, "vref");
        cinj = tilpz_params::get(PARAMS, "cinj");
        tick = 1'b0;
        i_rise = 0.0;
        i_fall = 0.0;
        i_enable = 0.0;
    end

    always #(STEP_NS) tick = !tick;

    // INJECTION
    // With inj_en high, each edge of inj_sel moves Cinj's bottom plate by tp_hi - tp_lo in
    // 2 ns. An edge of inj_en moves it between vss and the selected line.
    always @(posedge inj_sel) if (inj_en) begin
        i_rise = cinj * (tp_hi - tp_lo) / 2e-9;
        #2 i_rise = 0.0;
    end

    always @(negedge inj_sel) if (inj_en) begin
        i_fall = cinj * (tp_hi - tp_lo) / 2e-9;
        #2 i_fall = 0.0;
    end

    always @(posedge inj_en) begin
        i_enable = -cinj * ((inj_sel ? tp_lo : tp_hi) - vss) / 2e-9;
        #2 i_enable = 0.0;
    end

    always @(negedge inj_en) begin
        i_enable = cinj * ((inj_sel ? tp_lo : tp_hi) - vss) / 2e-9;
        #2 i_enable = 0.0;
    end

    // SIGNAL CHAIN
    tilpz_csa #(.PARAMS(PARAMS), .STEP_NS(STEP_NS)) csa (
        .tick(tick), .in(in + i_rise - i_fall + i_enable), .v(v));

    tilpz_pz #(.PARAMS(PARAMS), .STEP_NS(STEP_NS)) pz (
        .tick(tick), .v(v), .i1(i1));

    tilpz_shaper1 #(.PARAMS(PARAMS), .STEP_NS(STEP_NS)) shaper1 (
        .tick(tick), .i1(i1), .tp_code(tp_code), .a(a));

    tilpz_shaper2 #(.PARAMS(PARAMS), .STEP_NS(STEP_NS)) shaper2 (
        .tick(tick), .a(a), .tp_code(tp_code), .o(o));

    always @(o) out = vref + o;

    tilpz_comparator #(.PARAMS(PARAMS)) comparator (
        .out(out), .vref(vref), .ith(ith), .hit(hit));

    // TEST BUFFER
    always @(out or ten or vss) tout = ten ? out : vss;

endmodule
