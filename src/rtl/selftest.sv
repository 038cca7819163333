// Self-test sequencer: a burst of test charges through inj_sel, one comparator hit expected in each window.
`timescale 1ns / 1ps

module selftest #(
    parameter int PERIOD_CYCLES = 200,  // 5 us at 40 MHz
    parameter int RETURN_CYCLES = 100,  // return step at 2.5 us
    parameter int WINDOW_CYCLES = 40,   // 1 us window
    parameter int SHORT_BURST = 4,
    parameter int LONG_BURST = 64
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic long,
    output logic inj_sel,
    input  logic hit,
    output logic busy,
    output logic done,
    output logic flag
);

    localparam int PHASE_BITS = $clog2(PERIOD_CYCLES);
    localparam int PULSE_BITS = $clog2(LONG_BURST);

    // HIT SYNCHRONISER
    logic hit_meta, hit_sync, hit_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hit_meta <= 1'b0;
            hit_sync <= 1'b0;
            hit_last <= 1'b0;
        end else begin
            hit_meta <= hit;
            hit_sync <= hit_meta;
            hit_last <= hit_sync;
        end
    end

    logic hit_rise;
    assign hit_rise = hit_sync && !hit_last;

    // START EDGE
    logic start_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) start_last <= 1'b0;
        else start_last <= start;
    end

    logic start_rise;
    assign start_rise = start && !start_last;

    // BURST
    logic [PHASE_BITS-1:0] phase;  // cycle within one injection period
    logic [PULSE_BITS-1:0] pulse;  // injection number within the burst
    logic [PULSE_BITS-1:0] last_pulse;
    logic window_open, window_hit, failed;

    wire window_start = busy && phase == 0;
    wire window_end = busy && phase == PHASE_BITS'(WINDOW_CYCLES - 1);
    wire period_end = busy && phase == PHASE_BITS'(PERIOD_CYCLES - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy <= 1'b0;
            done <= 1'b0;
            flag <= 1'b1;
            inj_sel <= 1'b0;
            phase <= '0;
            pulse <= '0;
            last_pulse <= '0;
            window_open <= 1'b0;
            window_hit <= 1'b0;
            failed <= 1'b0;
        end else if (start_rise && !busy) begin
            busy <= 1'b1;
            done <= 1'b0;
            flag <= 1'b1;
            phase <= '0;
            pulse <= '0;
            last_pulse <= long ? PULSE_BITS'(LONG_BURST - 1) : PULSE_BITS'(SHORT_BURST - 1);
            failed <= 1'b0;
        end else if (busy) begin
            phase <= period_end ? '0 : phase + 1'b1;

            // Injection edges. inj_sel rises with the window and falls at the return step.
            if (window_start) inj_sel <= 1'b1;
            else if (phase == PHASE_BITS'(RETURN_CYCLES)) inj_sel <= 1'b0;

            // Window. A hit already high as it opens is a stuck channel, and edges past the first
            // are not counted. An edge outside every window is a false hit.
            if (window_start) begin
                window_open <= 1'b1;
                window_hit <= 1'b0;
                if (hit_sync) failed <= 1'b1;
            end else if (window_open) begin
                if (hit_rise) window_hit <= 1'b1;
                if (window_end) begin
                    window_open <= 1'b0;
                    if (!(window_hit || hit_rise)) failed <= 1'b1;
                end
            end else if (hit_rise) begin
                failed <= 1'b1;
            end

            if (period_end) begin
                if (pulse == last_pulse) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    flag <= failed;
                end else begin
                    pulse <= pulse + 1'b1;
                end
            end
        end
    end

endmodule
