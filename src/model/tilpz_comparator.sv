// Comparator: hit while out is above vref + ith Rth, with a small hysteresis.
`timescale 1ns / 1ps

module tilpz_comparator #(
    parameter PARAMS = ""
) (
    input  real  out,
    input  real  vref,
    input  real  ith,
    output logic hit
);

    real rth, hysteresis;
    real threshold;

    initial begin
        rth = tilpz_params::get(PARAMS, "rth");
        hysteresis = tilpz_params::get(PARAMS, "hysteresis");
        hit = 1'b0;
    end

    always @(out or vref or ith) begin
        threshold = vref + ith * rth;
        if (!hit && out > threshold + 0.5 * hysteresis) hit = 1'b1;
        else if (hit && out < threshold - 0.5 * hysteresis) hit = 1'b0;
    end

endmodule
