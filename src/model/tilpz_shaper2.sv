// Shaper stage 2: R2 from stage 1 into C3 in parallel with R3.
`timescale 1ns / 1ps

module tilpz_shaper2 #(
    parameter PARAMS = "",
    parameter real STEP_NS = 1.0
) (
    input  logic       tick,
    input  real        a,        // a1out - vref, V
    input  logic [3:0] tp_code,
    output real        o         // out - vref, V
);

    real gain2, tau2, code;
    real tau, alpha;
    real dt;
    logic [3:0] code_last;

    initial begin
        gain2 = tilpz_params::get(PARAMS, "gain2");
        tau2 = tilpz_params::get(PARAMS, "tau2");
        code = tilpz_params::get(PARAMS, "code");
        dt = STEP_NS * 1e-9;
        #0;
        #0;
        #0;
        #0;
        o = -gain2 * a;
        code_last = 4'bx;
    end

    // tau2 do/dt = -(R3 / R2) a - o, with tau2 = R3 C3; the code scales R2 and R3 together
    always @(tick) begin
        if (tp_code !== code_last) begin
            tau = tau2 * tilpz_params::trim_scale(tp_code) / tilpz_params::trim_scale(4'(int'(code)));
            alpha = $exp(-dt / tau);
            code_last = tp_code;
        end
        o <= alpha * o - (1.0 - alpha) * gain2 * a;
    end

endmodule
