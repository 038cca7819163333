// Self-checking testbench of the self-test sequencer around the channel model and driven channels.
`timescale 1ns / 1ps

module selftest_tb;

    localparam real CLOCK_NS = 25.0;
    localparam real PERIOD_NS = 200 * CLOCK_NS;
    localparam real RETURN_NS = 100 * CLOCK_NS;
    localparam int MAX_INJECTIONS = 128;

    // CLOCK
    logic clk = 1'b0;
    bit clock_on = 1'b1;

    always #(CLOCK_NS / 2) if (clock_on) clk = ~clk;

    // SEQUENCER
    logic rst_n, start, long, hit;
    logic inj_sel, busy, done, flag;

    selftest dut (
        .clk(clk), .rst_n(rst_n), .start(start), .long(long),
        .inj_sel(inj_sel), .hit(hit), .busy(busy), .done(done), .flag(flag)
    );

    // CHANNEL MODEL
    real vdd = 1.8, vss = 0.0, detector = 0.0;
    real tp_hi = 0.5, tp_lo = 0.46;  // 40 mV on 100 fF, 4 fC
    real ith = 1.0e-6;  // about 1 fC
    real out, tout;
    logic model_hit;
    logic [3:0] tp_code;

    // The channel runs at the peaking code calibrated for the parameter file's corner.
    initial begin : calibrated_code
        int file, count;
        string line, key;
        real value;

        tp_code = 4'bx;
        file = $fopen(`MODEL_PARAMS, "r");
        if (file == 0) $fatal(1, "selftest_tb: cannot open %s", `MODEL_PARAMS);
        while ($fgets(line, file) > 0) begin
            count = $sscanf(line, "%s %f", key, value);
            if (count == 2 && key == "code" && value >= 0 && value <= 15) tp_code = 4'(int'(value));
        end
        $fclose(file);
        if ($isunknown(tp_code)) $fatal(1, "selftest_tb: no peaking code in %s", `MODEL_PARAMS);
    end

    // The file name comes as a macro, because Icarus does not pass a parameter on to a string
    // parameter.
    tilpz_model #(.PARAMS(`MODEL_PARAMS)) channel (
        .vdd(vdd), .vss(vss), .in(detector), .tp_hi(tp_hi), .tp_lo(tp_lo), .inj_sel(inj_sel), .inj_en(1'b1),
        .ith(ith), .tp_code(tp_code), .hit(model_hit), .out(out), .tout(tout), .ten(1'b0)
    );

    // DRIVEN CHANNEL
    // Hit pulses follow each rising edge of inj_sel at offsets that no clock edge shares.
    localparam real FIRST_EDGE_NS = 83.7;
    localparam real PULSE_NS = 60.3;
    localparam real GAP_NS = 150.9;

    bit use_model;
    logic driven_hit;
    int edges[MAX_INJECTIONS];  // hit edges after each injection
    real false_hit_ns[MAX_INJECTIONS];  // extra edge after the window, 0 for none
    int stuck_from;  // hit stays high from this injection on, -1 for never
    int injection;

    assign hit = use_model ? model_hit : driven_hit;

    always @(posedge inj_sel) begin : driven_channel
        int number;
        number = injection;
        injection = injection + 1;
        if (!use_model && number < MAX_INJECTIONS) begin
            if (number == stuck_from) begin
                #(FIRST_EDGE_NS) driven_hit = 1'b1;
            end else if (driven_hit !== 1'b1) begin
                #(FIRST_EDGE_NS);
                for (int i = 0; i < edges[number]; i++) begin
                    driven_hit = 1'b1;
                    #(PULSE_NS) driven_hit = 1'b0;
                    #(GAP_NS);
                end
                if (false_hit_ns[number] > 0.0) begin
                    #(false_hit_ns[number] - FIRST_EDGE_NS - edges[number] * (PULSE_NS + GAP_NS));
                    driven_hit = 1'b1;
                    #(PULSE_NS) driven_hit = 1'b0;
                end
            end
        end
    end

    task automatic drive_pattern(input int first, input int second, input int third, input int fourth);
        for (int i = 0; i < MAX_INJECTIONS; i++) begin
            edges[i] = 1;
            false_hit_ns[i] = 0.0;
        end
        edges[0] = first;
        edges[1] = second;
        edges[2] = third;
        edges[3] = fourth;
        stuck_from = -1;
        use_model = 1'b0;
    endtask

    // INJECTION RECORD
    real rise_ns[MAX_INJECTIONS];
    real fall_ns[MAX_INJECTIONS];
    int rises, falls;

    always @(posedge inj_sel) begin
        if (rises < MAX_INJECTIONS) rise_ns[rises] = $realtime;
        rises = rises + 1;
    end

    always @(negedge inj_sel) begin
        if (falls < MAX_INJECTIONS) fall_ns[falls] = $realtime;
        falls = falls + 1;
    end

    // FLAG RULE
    // flag must read 1 whenever done is low, from the first reset on.
    bit watching;
    int flag_errors;

    always @(flag or done or watching) begin
        if (watching && done !== 1'b1 && flag !== 1'b1) flag_errors = flag_errors + 1;
    end

    // CASE RECORD
    int failures, cases;
    string problems;

    task automatic expect_that(input bit condition, input string problem);
        if (!condition) problems = {problems, problems.len() ? ", " : "", problem};
    endtask

    task automatic verdict(input string name);
        expect_that(flag_errors == 0, "flag low while done was low");
        cases = cases + 1;
        if (problems.len() == 0) begin
            $display("case %s: pass", name);
        end else begin
            failures = failures + 1;
            $display("case %s: FAIL (%s)", name, problems);
        end
    endtask

    // STEPS
    task automatic begin_case();
        clock_on = 1'b1;
        start = 1'b0;
        long = 1'b0;
        ith = 1.0e-6;
        drive_pattern(1, 1, 1, 1);
        driven_hit = 1'b0;
        #3.3 rst_n = 1'b0;
        #(4 * CLOCK_NS + 1.1) rst_n = 1'b1;
        #(2000.0);  // pulses of the last case end
        driven_hit = 1'b0;
        injection = 0;
        rises = 0;
        falls = 0;
        problems = "";
        flag_errors = 0;
        watching = 1'b1;
    endtask

    task automatic pulse_start(input bit burst_long);
        #7.9 long = burst_long;
        start = 1'b1;
        #(3 * CLOCK_NS) start = 1'b0;
        long = 1'b0;
    endtask

    task automatic wait_done(input real limit_ns);
        real began;
        began = $realtime;
        while (done !== 1'b1 && $realtime - began < limit_ns) #10;
    endtask

    task automatic expect_outputs(input logic want_busy, input logic want_done, input logic want_flag);
        expect_that(busy === want_busy, $sformatf("busy %b", busy));
        expect_that(done === want_done, $sformatf("done %b", done));
        expect_that(flag === want_flag, $sformatf("flag %b", flag));
    endtask

    // Burst of n injections: inj_sel high for the first half of each period, done within one
    // period after the last.
    task automatic burst(input bit burst_long, input logic want_flag);
        int count;
        real began;
        count = burst_long ? 64 : 4;
        began = $realtime;
        pulse_start(burst_long);
        wait_done((count + 2) * PERIOD_NS);
        expect_outputs(1'b0, 1'b1, want_flag);
        expect_that($realtime - began < (count + 1) * PERIOD_NS, "done late or missing");
        expect_that(rises == count && falls == count, $sformatf("%0d injections", rises));
        for (int i = 0; i < count && i < rises && i < falls; i++) begin
            if (fall_ns[i] - rise_ns[i] != RETURN_NS) begin
                expect_that(1'b0, $sformatf("injection %0d high for %.1f ns", i, fall_ns[i] - rise_ns[i]));
                break;
            end
            if (i > 0 && rise_ns[i] - rise_ns[i-1] != PERIOD_NS) begin
                expect_that(1'b0, $sformatf("injection %0d after %.1f ns", i, rise_ns[i] - rise_ns[i-1]));
                break;
            end
        end
    endtask

    // CASES
    initial begin
        rst_n = 1'b1;
        start = 1'b0;
        long = 1'b0;
        driven_hit = 1'b0;
        use_model = 1'b0;
        injection = 0;
        rises = 0;
        falls = 0;
        failures = 0;
        cases = 0;
        watching = 1'b0;
        flag_errors = 0;

        // Reset state, asserted and released away from the clock edges
        begin_case();
        #(3.7) rst_n = 1'b0;
        #1 expect_outputs(1'b0, 1'b0, 1'b1);
        expect_that(inj_sel === 1'b0, "inj_sel in reset");
        #(5 * CLOCK_NS) rst_n = 1'b1;
        #(10 * CLOCK_NS) expect_outputs(1'b0, 1'b0, 1'b1);
        expect_that(inj_sel === 1'b0, "inj_sel after reset");
        verdict("reset_state");

        // Start never comes, hits alone
        begin_case();
        repeat (6) begin
            #(4321.7) driven_hit = 1'b1;
            #(PULSE_NS) driven_hit = 1'b0;
        end
        expect_outputs(1'b0, 1'b0, 1'b1);
        expect_that(rises == 0, "injection without start");
        verdict("no_start");

        // Good channel on the model
        begin_case();
        use_model = 1'b1;
        burst(1'b0, 1'b0);
        verdict("model_good_short");

        begin_case();
        use_model = 1'b1;
        burst(1'b1, 1'b0);
        verdict("model_good_long");

        // Threshold above the injected charge
        begin_case();
        use_model = 1'b1;
        ith = 8.0e-6;
        burst(1'b0, 1'b1);
        verdict("model_threshold_above_charge");

        // Driven channels
        begin_case();
        burst(1'b0, 1'b0);
        verdict("driven_good_short");

        begin_case();
        burst(1'b1, 1'b0);
        verdict("driven_good_long");

        begin_case();
        drive_pattern(0, 0, 0, 0);
        burst(1'b0, 1'b1);
        verdict("dead_channel");

        begin_case();
        driven_hit = 1'b1;
        stuck_from = 0;
        #(10 * CLOCK_NS);
        burst(1'b0, 1'b1);
        verdict("stuck_high");

        begin_case();
        stuck_from = 2;
        burst(1'b0, 1'b1);
        verdict("stuck_high_from_third_window");

        // Hit high as the first window opens, then a fresh edge inside it
        begin_case();
        driven_hit = 1'b1;
        #(10 * CLOCK_NS);
        fork
            burst(1'b0, 1'b1);
            begin
                @(posedge inj_sel) #400.3 driven_hit = 1'b0;
                #(GAP_NS) driven_hit = 1'b1;
                #(PULSE_NS) driven_hit = 1'b0;
            end
        join
        verdict("hit_high_as_window_opens");

        begin_case();
        drive_pattern(2, 0, 1, 1);
        burst(1'b0, 1'b1);
        verdict("edges_2_0_1_1");

        begin_case();
        drive_pattern(1, 1, 1, 0);
        burst(1'b0, 1'b1);
        verdict("last_window_empty");

        // A second edge in one window is not counted, so the channel passes
        begin_case();
        drive_pattern(2, 1, 1, 1);
        burst(1'b0, 1'b0);
        verdict("second_edge_in_window");

        begin_case();
        false_hit_ns[1] = 1700.3;
        burst(1'b0, 1'b1);
        verdict("false_hit_before_return_step");

        begin_case();
        false_hit_ns[2] = 3900.3;
        burst(1'b0, 1'b1);
        verdict("false_hit_after_return_step");

        // Clock stops in the second period and stays stopped
        begin_case();
        pulse_start(1'b0);
        #(PERIOD_NS + 1234.5) clock_on = 1'b0;
        #(8 * PERIOD_NS) expect_that(done !== 1'b1, "done with the clock stopped");
        expect_that(flag === 1'b1, $sformatf("flag %b with the clock stopped", flag));
        verdict("clock_stops");

        // Second start after done
        begin_case();
        burst(1'b0, 1'b0);
        rises = 0;
        falls = 0;
        injection = 0;
        pulse_start(1'b0);
        expect_outputs(1'b1, 1'b0, 1'b1);
        burst(1'b0, 1'b0);
        verdict("second_start_rearms");

        // Reset in the middle of a burst
        begin_case();
        pulse_start(1'b1);
        #(PERIOD_NS + 1203.1) rst_n = 1'b0;
        #1 expect_outputs(1'b0, 1'b0, 1'b1);
        expect_that(inj_sel === 1'b0, "inj_sel in reset");
        #(2 * CLOCK_NS) rst_n = 1'b1;
        #(3 * PERIOD_NS) expect_outputs(1'b0, 1'b0, 1'b1);
        verdict("reset_during_burst");

        // Start again while busy
        begin_case();
        fork
            burst(1'b0, 1'b0);
            #(PERIOD_NS + 987.6) pulse_start(1'b1);
        join
        verdict("start_while_busy");

        watching = 1'b0;
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
