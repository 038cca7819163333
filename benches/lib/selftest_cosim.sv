// Sequencer with its ports packed into one input and one output vector for ngspice's d_cosim.
`timescale 1ns / 1ps

module selftest_cosim (
    input  logic [4:0] pins_in,   // clk rst_n start long hit, first node of the instance line first
    output logic [3:0] pins_out   // inj_sel busy done flag
);

    selftest sequencer (
        .clk(pins_in[4]),
        .rst_n(pins_in[3]),
        .start(pins_in[2]),
        .long(pins_in[1]),
        .hit(pins_in[0]),
        .inj_sel(pins_out[3]),
        .busy(pins_out[2]),
        .done(pins_out[1]),
        .flag(pins_out[0])
    );

endmodule
