// Charge-sensitive amplifier: charge on Cf, discharged by the feedback transistor Mf.
`timescale 1ns / 1ps

module tilpz_csa #(
    parameter PARAMS = "",
    parameter real STEP_NS = 1.0
) (
    input  logic tick,
    input  real  in,   // detector current leaving the input node, A
    output real  v     // csa_out - in, V
);

    real cf, tau_csa, tau_f, ileak, vn, ut;
    real is;           // Mf's scale current, from tau_f at ileak
    real v_int;        // ideal integrator
    real q;            // charge since the last step
    real i_last, t_last;
    real dt, alpha;

    // REST POINT
    // The model rests wherever its own input current puts Mf.
    initial begin
        real low, high, mid;

        cf = tilpz_params::get(PARAMS, "cf");
        tau_csa = tilpz_params::get(PARAMS, "tau_csa");
        tau_f = tilpz_params::get(PARAMS, "tau_f");
        ileak = tilpz_params::get(PARAMS, "ileak");
        vn = tilpz_params::get(PARAMS, "mf_vn");
        ut = tilpz_params::get(PARAMS, "ut");
        dt = STEP_NS * 1e-9;
        alpha = $exp(-dt / tau_csa);
        is = tilpz_params::mf_scale(cf, tau_f, ileak, vn, ut);

        #0;
        low = -0.5;
        high = 0.5;
        repeat (100) begin
            mid = 0.5 * (low + high);
            if (tilpz_params::mf_current(mid, is, vn, ut) < in) low = mid;
            else high = mid;
        end
        v_int = mid;
        v = mid;
        q = 0.0;
        i_last = in;
        t_last = $realtime;
    end

    // CHARGE INTEGRATION
    // The input is integrated between its own changes, so that a pulse shorter than a step
    // keeps its full charge.
    always @(in) begin
        q += i_last * ($realtime - t_last) * 1e-9;
        i_last = in;
        t_last = $realtime;
    end

    always @(tick) begin
        q += i_last * ($realtime - t_last) * 1e-9;
        t_last = $realtime;
        v_int = v_int + (q - tilpz_params::mf_current(v, is, vn, ut) * dt) / cf;
        q = 0.0;
        v <= alpha * v + (1.0 - alpha) * v_int;
    end

endmodule
