// Model bench: detector hits from a list, out written as a table and averaged between hits.
`timescale 1ns / 1ps

module hits;

    parameter PARAMS = "";
    parameter HITS = "";      // lines "time_ns charge_C"
    parameter WAVE = "";      // table of (time, out), or none
    parameter real WAVE_FROM_NS = 0.0;
    parameter real WAVE_TO_NS = 0.0;
    parameter real QUIET_FROM_NS = 0.0;
    parameter real QUIET_TO_NS = 0.0;
    parameter real TRAIN_FROM_NS = 0.0;
    parameter real STOP_NS = 1000.0;
    parameter real ILEAK = 1e-9;
    parameter real ITH = 1e-6;
    parameter int CODE = 8;
    parameter real PULSE_NS = 10.0;  // rectangle with the detector pulse's area and centre
    parameter real SETTLED_NS = 1000.0;

    localparam int MAX_HITS = 4096;

    real vdd, vss, in, tp_hi, tp_lo, ith, out, tout;
    logic inj_sel, ten, hit;
    logic [3:0] tp_code;

    real hit_time[MAX_HITS];
    real hit_current[MAX_HITS];
    int hit_count;
    real pulse_sum;
    real last_hit;

    tilpz_model #(.PARAMS(PARAMS)) dut (
        .vdd(vdd), .vss(vss), .in(in), .tp_hi(tp_hi), .tp_lo(tp_lo), .inj_sel(inj_sel), .inj_en(1'b1), .ith(ith),
        .tp_code(tp_code), .hit(hit), .out(out), .tout(tout), .ten(ten));

    // HIT LIST
    initial begin
        int fd, count;
        real t, q;
        string line;

        hit_count = 0;
        if (HITS != "") begin
            fd = $fopen(HITS, "r");
            if (fd == 0) $fatal(1, "hits: cannot open %s", HITS);
            while (!$feof(fd)) begin
                line = "";
                count = $fgets(line, fd);
                if ($sscanf(line, "%f %f", t, q) == 2) begin
                    if (hit_count == MAX_HITS) $fatal(1, "hits: more than %0d hits", MAX_HITS);
                    hit_time[hit_count] = t;
                    hit_current[hit_count] = q / (PULSE_NS * 1e-9);
                    hit_count++;
                end
            end
            $fclose(fd);
        end
    end

    // STIMULUS
    initial begin
        vdd = 1.8;
        vss = 0.0;
        tp_hi = 0.5;
        tp_lo = 0.5;
        inj_sel = 1'b0;
        ten = 1'b0;
        ith = ITH;
        tp_code = 4'(CODE);
        pulse_sum = 0.0;
        last_hit = -1e12;
        in = ILEAK;
    end

    // Starts and ends run as two processes, so that overlapping pulses add up.
    initial begin
        #0;
        for (int i = 0; i < hit_count; i++) begin
            #(hit_time[i] + 0.5 - $realtime);
            pulse_sum += hit_current[i];
            last_hit = $realtime;
            in = ILEAK + pulse_sum;
        end
    end

    initial begin
        #0;
        for (int i = 0; i < hit_count; i++) begin
            #(hit_time[i] + 0.5 + PULSE_NS - $realtime);
            pulse_sum -= hit_current[i];
            in = ILEAK + pulse_sum;
        end
    end

    // AVERAGES AND TABLE
    real quiet_sum, train_sum;
    longint quiet_samples, train_samples;
    int wave_fd;

    initial begin
        quiet_sum = 0.0;
        train_sum = 0.0;
        quiet_samples = 0;
        train_samples = 0;
        wave_fd = 0;
        if (WAVE != "") begin
            wave_fd = $fopen(WAVE, "w");
            if (wave_fd == 0) $fatal(1, "hits: cannot write %s", WAVE);
            $fdisplay(wave_fd, "time v(out)");
        end
    end

    // Sampled half a step after each model step, once its outputs have settled
    initial begin
        #1.5;
        forever begin
            if (wave_fd != 0 && $realtime >= WAVE_FROM_NS && $realtime <= WAVE_TO_NS)
                $fdisplay(wave_fd, "%.6e %.9e", $realtime * 1e-9, out);
            if ($realtime >= QUIET_FROM_NS && $realtime < QUIET_TO_NS) begin
                quiet_sum += out;
                quiet_samples++;
            end
            if ($realtime >= TRAIN_FROM_NS && $realtime - last_hit > SETTLED_NS) begin
                train_sum += out;
                train_samples++;
            end
            #1;
        end
    end

    initial begin
        #(STOP_NS);
        if (wave_fd != 0) $fclose(wave_fd);
        $display("hits %0d", hit_count);
        if (quiet_samples > 0) $display("quiet_mean %.9e %0d", quiet_sum / quiet_samples, quiet_samples);
        if (train_samples > 0) $display("train_mean %.9e %0d", train_sum / train_samples, train_samples);
        $finish;
    end

endmodule
