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

    // Mf's slope d(ln I)/dv at vsd; it falls from infinity to 1/vn
    function automatic real slope(input real vsd);
        return 1.0 / vn + 1.0 / (ut * ($exp(vsd / ut) - 1.0));
    endfunction

    // REST POINT
    // tau_f holds at ileak, so Mf's operating point there is the vsd where its slope is
    // Cf / (tau_f ileak); the model then rests wherever its own input current puts it.
    initial begin
        real low, high, mid, target;

        cf = tilpz_params::get(PARAMS, "cf");
        tau_csa = tilpz_params::get(PARAMS, "tau_csa");
        tau_f = tilpz_params::get(PARAMS, "tau_f");
        ileak = tilpz_params::get(PARAMS, "ileak");
        vn = tilpz_params::get(PARAMS, "mf_vn");
        ut = tilpz_params::get(PARAMS, "ut");
        dt = STEP_NS * 1e-9;
        alpha = $exp(-dt / tau_csa);

        target = cf / (tau_f * ileak);
        if (target <= 1.0 / vn) $fatal(1, "tilpz_csa: tau_f too long for an exponential Mf with mf_vn");
        low = 1e-6;
        high = 1.0;
        repeat (100) begin
            mid = 0.5 * (low + high);
            if (slope(mid) > target) low = mid;
            else high = mid;
        end
        is = ileak / tilpz_params::mf_current(mid, 1.0, vn, ut);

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
