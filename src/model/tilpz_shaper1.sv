// Shaper stage 1: the pole-zero current into Csh in parallel with Rsh.
`timescale 1ns / 1ps

module tilpz_shaper1 #(
    parameter PARAMS = "",
    parameter real STEP_NS = 1.0
) (
    input  logic       tick,
    input  real        i1,       // A, into the virtual ground
    input  logic [3:0] tp_code,
    output real        a         // a1out - vref, V
);

    real csh, tau1, code;
    real rsh, tau, alpha;
    real dt;
    logic [3:0] code_last;

    initial begin
        csh = tilpz_params::get(PARAMS, "csh");
        tau1 = tilpz_params::get(PARAMS, "tau1");
        code = tilpz_params::get(PARAMS, "code");
        dt = STEP_NS * 1e-9;
        #0;
        #0;
        #0;
        a = -i1 * tau1 / csh;
        code_last = 4'bx;
    end

    // Csh da/dt = -i1 - a / Rsh, exact over a step of constant i1. The code scales Rsh.
    always @(tick) begin
        if (tp_code !== code_last) begin
            tau = tau1 * tilpz_params::trim_scale(tp_code) / tilpz_params::trim_scale(4'(int'(code)));
            rsh = tau / csh;
            alpha = $exp(-dt / tau);
            code_last = tp_code;
        end
        a <= alpha * a - (1.0 - alpha) * rsh * i1;
    end

endmodule
