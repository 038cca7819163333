// Parameter file reader and shared functions of the channel model.
`timescale 1ns / 1ps

package tilpz_params;

    // One value from a file of "name value" lines; # starts a comment.
    function automatic real get(input string file, input string name);
        int fd;
        int count;
        string line;
        string key;
        string text;
        string rest;
        real value;
        bit found;

        if (file == "") $fatal(1, "tilpz_model: no parameter file given");
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "tilpz_model: cannot open parameter file %s", file);
        found = 0;
        while (!found && !$feof(fd)) begin
            line = "";
            count = $fgets(line, fd);
            key = "";
            text = "";
            count = $sscanf(line, "%s %s", key, text);
            if (count < 1 || key != name) continue;
            rest = "";
            if (count < 2 || text.substr(0, 0) == "#" || $sscanf(text, "%f%s", value, rest) != 1)
                $fatal(1, "tilpz_model: %s in %s is not a number", name, file);
            found = 1;
        end
        $fclose(fd);
        if (!found) $fatal(1, "tilpz_model: %s missing from %s", name, file);
        return value;
    endfunction

    // Mf in weak inversion, source at the CSA output, drain at its input
    function automatic real mf_current(input real vsd, input real is, input real vn, input real ut);
        return is * $exp(vsd / vn) * (1.0 - $exp(-vsd / ut));
    endfunction

    // Mf's scale current: its small-signal decay time at ileak is tau_f, where Mf's slope
    // d(ln I)/dv, falling from infinity to 1/vn, equals Cf / (tau_f ileak)
    function automatic real mf_scale(input real cf, input real tau_f, input real ileak, input real vn,
                                     input real ut);
        real low, high, mid, target;

        target = cf / (tau_f * ileak);
        if (target <= 1.0 / vn) $fatal(1, "tilpz_model: tau_f too long for an exponential Mf with mf_vn");
        low = 1e-6;
        high = 1.0;
        repeat (100) begin
            mid = 0.5 * (low + high);
            if (1.0 / vn + 1.0 / (ut * ($exp(mid / ut) - 1.0)) > target) low = mid;
            else high = mid;
        end
        return ileak / mf_current(mid, 1.0, vn, ut);
    endfunction

    // RC products of the peaking code, relative to the nominal 100 ns
    function automatic real trim_scale(input logic [3:0] code);
        return 0.43 * ((1.40 / 0.43) ** (real'(code) / 15.0));
    endfunction

endpackage
