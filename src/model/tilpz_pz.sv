// Pole-zero network: N copies of Mf and Cpz from the CSA output into stage 1's virtual ground.
`timescale 1ns / 1ps

module tilpz_pz #(
    parameter PARAMS = "",
    parameter real STEP_NS = 1.0
) (
    input  logic tick,
    input  real  v,    // csa_out - in, V
    output real  i1    // current drawn from stage 1's virtual ground, A
);

    real cf, tau_f, ileak, vn, ut, n_copies, k;
    real cpz;
    real is;
    real v_last;
    real dt;

    initial begin
        cf = tilpz_params::get(PARAMS, "cf");
        tau_f = tilpz_params::get(PARAMS, "tau_f");
        ileak = tilpz_params::get(PARAMS, "ileak");
        vn = tilpz_params::get(PARAMS, "mf_vn");
        ut = tilpz_params::get(PARAMS, "ut");
        n_copies = tilpz_params::get(PARAMS, "n_copies");
        k = tilpz_params::get(PARAMS, "pz_ratio");
        dt = STEP_NS * 1e-9;

        // k = Rpz Cpz / (Rf Cf) with Rpz = Rf / N
        cpz = k * n_copies * cf;

        is = tilpz_params::mf_scale(cf, tau_f, ileak, vn, ut);

        #0;
        #0;
        v_last = v;
        i1 = n_copies * tilpz_params::mf_current(v, is, vn, ut);
    end

    always @(tick) begin
        i1 <= n_copies * tilpz_params::mf_current(v, is, vn, ut) + cpz * (v - v_last) / dt;
        v_last = v;
    end

endmodule
