// Reset test of the self-test sequencer: no output bit may be unknown after reset.
`timescale 1ns / 1ps

module reset_tb;

    localparam real CLOCK_NS = 25.0;
    localparam int HOLD_CYCLES = 20;  // inputs stay at their reset value
    localparam int CHECK_CYCLES = 1200;  // past the end of a four-pulse burst

    logic clk = 1'b0;
    logic rst_n, start, long, hit;
    logic inj_sel, busy, done, flag;

    always #(CLOCK_NS / 2) clk = ~clk;

    selftest dut (
        .clk(clk), .rst_n(rst_n), .start(start), .long(long),
        .inj_sel(inj_sel), .hit(hit), .busy(busy), .done(done), .flag(flag)
    );

    // OUTPUT CHECK
    // Both clock edges are sampled, from the assertion of reset on.
    wire [3:0] outputs = {inj_sel, busy, done, flag};
    bit checking = 1'b0;
    int unknown, sampled;

    always @(clk) begin
        if (checking) begin
            for (int i = 0; i < 4; i++) begin
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown = unknown + 1;
            end
            sampled = sampled + 4;
        end
    end

    // CHANNEL
    bit answering = 1'b0;

    always @(posedge inj_sel) begin
        if (answering) begin
            #83.7 hit = 1'b1;
            #60.3 hit = 1'b0;
        end
    end

    // RUNS
    task automatic run(input logic value);
        int previous;
        previous = unknown;
        answering = 1'b0;
        start = value;
        long = value;
        hit = value;
        #3.3 rst_n = 1'b0;
        #1 checking = 1'b1;
        #(5 * CLOCK_NS + 1.7) rst_n = 1'b1;

        repeat (HOLD_CYCLES) @(posedge clk);
        #4.1 start = 1'b0;
        long = 1'b0;
        hit = 1'b0;
        answering = 1'b1;
        repeat (5) @(posedge clk);
        #6.2 start = 1'b1;
        repeat (3) @(posedge clk);
        #5.0 start = 1'b0;

        repeat (CHECK_CYCLES) @(posedge clk);
        checking = 1'b0;
        $display("inputs at %b in reset: %0d unknown output bits", value, unknown - previous);
    endtask

    initial begin
        unknown = 0;
        sampled = 0;
        run(1'b0);
        run(1'b1);
        run(1'bx);
        $display("checked %0d output bits", sampled);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
