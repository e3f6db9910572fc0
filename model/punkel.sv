`timescale 1s / 1fs

// Real-number model of the punkel macro. It steps the envelope of the crystal's motional current
// against the port's negative resistance, which a describing function of the transconductor's
// grid gives at the present swing, pin averages and IBP. The pin averages and the loop's filter
// node are states of their own. Every figure of the circuit comes from a corner's parameter file.
module punkel #(
    parameter string PARAMS = "",
    parameter real F_XTAL = 0.0,
    parameter real CM = 0.0,
    parameter real ESR = 0.0,
    parameter real C0 = 0.0,
    parameter real CPAD = 1e-12,
    parameter real V_MOT0 = 1e-3,
    parameter real DT = 20e-9,
    parameter integer POINTS = 40,
    parameter real REFRESH_REL = 1e-3,
    parameter real REFRESH_V = 0.2e-3
) (
    input logic EN,
    input logic RANGE,
    output logic CLK = 1'b0,
    output real swing = 0.0,
    output real idd = 0.0
);

    // Settings, which a harness may overwrite at time 0. POINTS is the midpoint rule's count in
    // t over half a cycle, and punkel_tb holds it to 0.5 % of a fine rule on Gm at 0.3 V.
    string params_file = PARAMS;
    real f_xtal = F_XTAL;
    real cm = CM;
    real esr = ESR;
    real c0 = C0;
    real cpad = CPAD;
    real v_mot0 = V_MOT0;
    real dt = DT;
    integer points = POINTS;
    real refresh_rel = REFRESH_REL;
    real refresh_v = REFRESH_V;

    // state and readouts
    real rneg = 0.0;
    real xin_amp = 0.0;
    real xout_amp = 0.0;
    real filt = 0.0;
    real ibp = 0.0;
    real vin_avg = 0.0;
    real vout_avg = 0.0;
    real motional = 0.0;
    real f_osc = 0.0;
    real current = 0.0;
    real gm = 0.0;
    real iavg = 0.0;
    real iddgm = 0.0;
    bit slicing = 1'b0;
    bit ready = 1'b0;
    event stepped;

    localparam real PI = 3.14159265358979323846;

    // parameter file
    string corner;
    real vdd, temp, rfb, idd_off, ibp_rest;
    real c1[0:1], c2[0:1], cx[0:1], g1[0:1], g2[0:1], gx[0:1], fac[0:1], rneg_tr[0:1];
    real vin_rest[0:1], vout_rest[0:1], idd_rest[0:1];
    real slicer_vth[0:1], slicer_idd[0:1], slicer_f[0:1];
    real vi_start, vi_step, vo_start, vo_step;
    integer vi_count = 0, vo_count = 0;
    integer ibp_count[0:1];
    real ibp_grid[$];
    integer ibp_first[0:1];
    real det_freq[$], det_a[$], det_filt[$], det_ibp[$];
    integer det_j[$];
    real attack_tau[$], release_rate[$];
    bit attack_seen[$], release_seen[$];
    string seen[$];

    // grid as Catmull-Rom pieces: per range, IBP plane, XOUT row and XIN interval, four
    // coefficients of iout then four of iddgm
    real piece[];
    integer range_base[0:1];
    integer row_size, plane_size;

    // derived per range
    real c1t[0:1], c2t[0:1], cb[0:1], fosc_range[0:1], iddgm_rest[0:1];
    real tau[0:1], rate[0:1], attack_decay[0:1], ibp_full[0:1];
    real filt_x[$], filt_y[$], ibp_x[$], ibp_y[$];
    integer filt_start[0:1], filt_count[0:1], ibp_start[0:1], ibp_table_count[0:1];
    integer filt_segment = 0, ibp_segment = 0;
    real cosine[];
    real omega, lm;

    // describing function and port at the last refresh
    real k_swing, k_xin, k_xout;
    real vin_ref, vout_ref, xin_ref, ibp_ref, iavg_ref, slope_vin, slope_vout;
    bit fresh = 1'b0;
    integer range_now = 0;
    bit en_now = 1'b0;

    // tokens of one line
    string tokens[$];

    // Next line with a key, its words in tokens. Each pass wants either the grid rows or every
    // other line, and skips the rest after the key.
    task automatic next_line(input integer handle, input bit rows, output bit found);
        integer c, code;
        string word, rest;
        bit row;
        found = 1'b0;
        tokens.delete();
        while (!found) begin
            if ($fscanf(handle, "%s", word) != 1) return;
            row = word == "iout_h" || word == "iout_l" || word == "iddgm_h" || word == "iddgm_l";
            if (word[0] == "#" || row != rows) begin
                code = $fgets(rest, handle);
                continue;
            end
            found = 1'b1;
            tokens.push_back(word);
            forever begin
                c = $fgetc(handle);
                while (c == " " || c == "\t" || c == 13) c = $fgetc(handle);
                if (c == "\n" || c < 0) break;
                if (c == "#") begin
                    code = $fgets(rest, handle);
                    break;
                end
                code = $ungetc(c, handle);
                code = $fscanf(handle, "%s", word);
                tokens.push_back(word);
            end
        end
    endtask

    function automatic real number(input string text, input string key);
        real value;
        string rest;
        if ($sscanf(text, "%f%s", value, rest) != 1)
            $fatal(1, "punkel: %s: key %s: '%s' is not a number", params_file, key, text);
        if (value != value || value - value != 0.0)
            $fatal(1, "punkel: %s: key %s: '%s' is not finite", params_file, key, text);
        return value;
    endfunction

    function automatic integer whole(input string text, input string key);
        real value;
        value = number(text, key);
        if (value != $floor(value) || value < 0.0)
            $fatal(1, "punkel: %s: key %s: '%s' is not a count or index", params_file, key, text);
        return $rtoi(value);
    endfunction

    function automatic void arity(input string key, input integer count);
        if (tokens.size() != count + 1)
            $fatal(1, "punkel: %s: key %s: %0d values, %0d expected", params_file, key,
                   tokens.size() - 1, count);
    endfunction

    function automatic void once(input string key);
        foreach (seen[i])
            if (seen[i] == key) $fatal(1, "punkel: %s: key %s given twice", params_file, key);
        seen.push_back(key);
    endfunction

    function automatic bit given(input string key);
        foreach (seen[i]) if (seen[i] == key) return 1'b1;
        return 1'b0;
    endfunction

    function automatic bit scalar(input string key, input string base, input integer r);
        if (r < 0)
            return key == "vdd" || key == "temp" || key == "rfb" || key == "idd_off" || key == "ibp_rest";
        return base == "c1" || base == "c2" || base == "cx" || base == "g1" || base == "g2" || base == "gx"
               || base == "fac" || base == "rneg_tr"
               || base == "vin_rest" || base == "vout_rest" || base == "idd_rest" || base == "slicer_vth"
               || base == "slicer_idd" || base == "slicer_f";
    endfunction

    function automatic void ranged(input string base, input integer r, input real value);
        if (base == "c1") c1[r] = value;
        else if (base == "c2") c2[r] = value;
        else if (base == "cx") cx[r] = value;
        else if (base == "g1") g1[r] = value;
        else if (base == "g2") g2[r] = value;
        else if (base == "gx") gx[r] = value;
        else if (base == "fac") fac[r] = value;
        else if (base == "rneg_tr") rneg_tr[r] = value;
        else if (base == "vin_rest") vin_rest[r] = value;
        else if (base == "vout_rest") vout_rest[r] = value;
        else if (base == "idd_rest") idd_rest[r] = value;
        else if (base == "slicer_vth") slicer_vth[r] = value;
        else if (base == "slicer_idd") slicer_idd[r] = value;
        else slicer_f[r] = value;
    endfunction

    function automatic integer suffix(input string key);
        integer length;
        length = key.len();
        if (length > 2 && key[length - 2] == "_" && key[length - 1] == "h") return 1;
        if (length > 2 && key[length - 2] == "_" && key[length - 1] == "l") return 0;
        return -1;
    endfunction

    // first pass: scalars, grid axes and the loop's tables
    task automatic read_head();
        integer handle, r, count, j;
        string key, base;
        real value;
        bit found;
        handle = $fopen(params_file, "r");
        if (handle == 0) $fatal(1, "punkel: %s: cannot open the parameter file", params_file);
        forever begin
            next_line(handle, 1'b0, found);
            if (!found) break;
            key = tokens[0];
            r = suffix(key);
            base = key;
            if (r >= 0) base = key.substr(0, key.len() - 3);
            if (key == "det") begin
                arity(key, 5);
                j = whole(tokens[1], key);
                det_j.push_back(j);
                det_freq.push_back(number(tokens[2], key));
                det_a.push_back(number(tokens[3], key));
                det_filt.push_back(number(tokens[4], key));
                det_ibp.push_back(number(tokens[5], key));
                continue;
            end
            if (key == "attack" || key == "release") begin
                arity(key, 2);
                j = whole(tokens[1], key);
                value = number(tokens[2], key);
                if (value <= 0.0) $fatal(1, "punkel: %s: key %s %0d: must be positive", params_file, key, j);
                while (attack_tau.size() <= j) begin
                    attack_tau.push_back(0.0);
                    release_rate.push_back(0.0);
                    attack_seen.push_back(1'b0);
                    release_seen.push_back(1'b0);
                end
                if (key == "attack") begin
                    if (attack_seen[j]) $fatal(1, "punkel: %s: key attack %0d given twice", params_file, j);
                    attack_tau[j] = value;
                    attack_seen[j] = 1'b1;
                end else begin
                    if (release_seen[j]) $fatal(1, "punkel: %s: key release %0d given twice", params_file, j);
                    release_rate[j] = value;
                    release_seen[j] = 1'b1;
                end
                continue;
            end
            once(key);
            if (key == "corner") begin
                arity(key, 1);
                corner = tokens[1];
            end else if (key == "grid_vi" || key == "grid_vo") begin
                arity(key, 3);
                value = number(tokens[2], key);
                count = whole(tokens[3], key);
                if (value <= 0.0) $fatal(1, "punkel: %s: key %s: step must be positive", params_file, key);
                if (key == "grid_vi") begin
                    if (count < 4) $fatal(1, "punkel: %s: key %s: at least 4 points", params_file, key);
                    vi_start = number(tokens[1], key);
                    vi_step = value;
                    vi_count = count;
                end else begin
                    if (count < 2) $fatal(1, "punkel: %s: key %s: at least 2 points", params_file, key);
                    vo_start = number(tokens[1], key);
                    vo_step = value;
                    vo_count = count;
                end
            end else if (base == "grid_ibp" && r >= 0) begin
                if (tokens.size() < 2) arity(key, 1);
                count = whole(tokens[1], key);
                if (count < 2) $fatal(1, "punkel: %s: key %s: at least 2 planes", params_file, key);
                arity(key, count + 1);
                ibp_count[r] = count;
                ibp_first[r] = ibp_grid.size();
                for (integer k = 0; k < count; k++) begin
                    value = number(tokens[k + 2], key);
                    if (k == 0 && value != 0.0)
                        $fatal(1, "punkel: %s: key %s: the first plane must be at 0", params_file, key);
                    if (k > 0 && value <= ibp_grid[ibp_first[r] + k - 1])
                        $fatal(1, "punkel: %s: key %s: planes must ascend", params_file, key);
                    ibp_grid.push_back(value);
                end
            end else begin
                if (!scalar(key, base, r)) $fatal(1, "punkel: %s: key %s: unknown key", params_file, key);
                arity(key, 1);
                value = number(tokens[1], key);
                if (key == "vdd") vdd = value;
                else if (key == "temp") temp = value;
                else if (key == "rfb") rfb = value;
                else if (key == "idd_off") idd_off = value;
                else if (key == "ibp_rest") ibp_rest = value;
                else ranged(base, r, value);
            end
        end
        $fclose(handle);
    endtask

    task automatic check_head();
        string keys[$];
        string ranged_keys[$];
        keys = '{"corner", "vdd", "temp", "rfb", "idd_off", "ibp_rest", "grid_vi", "grid_vo"};
        ranged_keys = '{"c1", "c2", "cx", "g1", "g2", "gx", "fac", "rneg_tr", "vin_rest", "vout_rest", "idd_rest",
                        "slicer_vth", "slicer_idd", "slicer_f", "grid_ibp"};
        foreach (keys[i])
            if (!given(keys[i])) $fatal(1, "punkel: %s: key %s missing", params_file, keys[i]);
        foreach (ranged_keys[i]) begin
            if (!given({ranged_keys[i], "_h"})) $fatal(1, "punkel: %s: key %s_h missing", params_file, ranged_keys[i]);
            if (!given({ranged_keys[i], "_l"})) $fatal(1, "punkel: %s: key %s_l missing", params_file, ranged_keys[i]);
        end
        if (rfb <= 0.0) $fatal(1, "punkel: %s: key rfb: must be positive", params_file);
        for (integer r = 0; r < 2; r++)
            if (slicer_f[r] <= 0.0)
                $fatal(1, "punkel: %s: key slicer_f_%s: must be positive", params_file, r ? "h" : "l");

        if (det_j.size() == 0) $fatal(1, "punkel: %s: key det missing", params_file);
        if (attack_tau.size() == 0) $fatal(1, "punkel: %s: key attack missing", params_file);
        for (integer j = 0; j < attack_tau.size(); j++) begin
            integer rows;
            real freq, a_last, filt_last;
            if (!attack_seen[j]) $fatal(1, "punkel: %s: key attack %0d missing", params_file, j);
            if (!release_seen[j]) $fatal(1, "punkel: %s: key release %0d missing", params_file, j);
            rows = 0;
            foreach (det_j[i]) begin
                if (det_j[i] != j) continue;
                if (rows == 0) begin
                    freq = det_freq[i];
                    if (det_a[i] != 0.0) $fatal(1, "punkel: %s: key det %0d: the first row must be at A = 0", params_file, j);
                    for (integer other = 0; other < j; other++)
                        if (freq == det_freq[det_first(other)])
                            $fatal(1, "punkel: %s: key det %0d: same frequency as %0d", params_file, j, other);
                end else begin
                    if (det_freq[i] != freq) $fatal(1, "punkel: %s: key det %0d: two frequencies", params_file, j);
                    if (det_a[i] <= a_last) $fatal(1, "punkel: %s: key det %0d: A must ascend", params_file, j);
                    if (det_filt[i] < filt_last) $fatal(1, "punkel: %s: key det %0d: FILT falls as A rises", params_file, j);
                end
                a_last = det_a[i];
                filt_last = det_filt[i];
                rows++;
            end
            if (rows < 2) $fatal(1, "punkel: %s: key det %0d: at least 2 rows", params_file, j);
        end
        foreach (det_j[i])
            if (det_j[i] >= attack_tau.size())
                $fatal(1, "punkel: %s: key attack %0d missing", params_file, det_j[i]);
    endtask

    function automatic integer det_first(input integer j);
        foreach (det_j[i]) if (det_j[i] == j) return i;
        return -1;
    endfunction

    // second pass: grid rows, both ranges in one array a quantity
    real raw_iout[], raw_idd[];
    bit have_iout[], have_idd[];
    integer raw_base[0:1];

    task automatic read_grid();
        integer handle, r, k, m, row;
        string key, base;
        bit found;
        raw_base[0] = 0;
        raw_base[1] = ibp_count[0] * vo_count;
        raw_iout = new[(ibp_count[0] + ibp_count[1]) * vo_count * vi_count];
        raw_idd = new[(ibp_count[0] + ibp_count[1]) * vo_count * vi_count];
        have_iout = new[(ibp_count[0] + ibp_count[1]) * vo_count];
        have_idd = new[(ibp_count[0] + ibp_count[1]) * vo_count];
        handle = $fopen(params_file, "r");
        if (handle == 0) $fatal(1, "punkel: %s: cannot open the parameter file", params_file);
        forever begin
            next_line(handle, 1'b1, found);
            if (!found) break;
            key = tokens[0];
            r = suffix(key);
            base = key.substr(0, key.len() - 3);
            if (tokens.size() < 3) arity(key, vi_count + 2);
            k = whole(tokens[1], key);
            m = whole(tokens[2], key);
            if (k >= ibp_count[r] || m >= vo_count)
                $fatal(1, "punkel: %s: key %s %0d %0d: outside the grid", params_file, key, k, m);
            if (tokens.size() != vi_count + 3)
                $fatal(1, "punkel: %s: key %s %0d %0d: %0d values, %0d expected", params_file, key, k, m,
                       tokens.size() - 3, vi_count);
            row = raw_base[r] + k * vo_count + m;
            if (base == "iout") begin
                if (have_iout[row]) $fatal(1, "punkel: %s: key %s %0d %0d given twice", params_file, key, k, m);
                have_iout[row] = 1'b1;
                for (integer i = 0; i < vi_count; i++) raw_iout[row * vi_count + i] = number(tokens[i + 3], key);
            end else begin
                if (have_idd[row]) $fatal(1, "punkel: %s: key %s %0d %0d given twice", params_file, key, k, m);
                have_idd[row] = 1'b1;
                for (integer i = 0; i < vi_count; i++) raw_idd[row * vi_count + i] = number(tokens[i + 3], key);
            end
        end
        $fclose(handle);
        for (r = 0; r < 2; r++)
            for (k = 0; k < ibp_count[r]; k++)
                for (m = 0; m < vo_count; m++) begin
                    row = raw_base[r] + k * vo_count + m;
                    if (!have_iout[row])
                        $fatal(1, "punkel: %s: key iout_%s %0d %0d missing", params_file, r ? "h" : "l", k, m);
                    if (!have_idd[row])
                        $fatal(1, "punkel: %s: key iddgm_%s %0d %0d missing", params_file, r ? "h" : "l", k, m);
                end
    endtask

    function automatic real raw(input bit supply, input integer index);
        return supply ? raw_idd[index] : raw_iout[index];
    endfunction

    // Catmull-Rom pieces of one row, with a straight piece beyond each end so that a
    // trajectory leaving the grid sees the end slope rather than a flat current
    task automatic fill(input integer at, input integer first, input bit supply);
        integer j, o, n;
        real prior, p0, p1, next;
        n = vi_count;
        for (j = -1; j < n; j++) begin
            o = at + (j + 1) * 8 + (supply ? 4 : 0);
            if (j < 0 || j == n - 1) begin
                p0 = j < 0 ? raw(supply, first) : raw(supply, first + n - 1);
                p1 = j < 0 ? raw(supply, first + 1) - p0 : p0 - raw(supply, first + n - 2);
                piece[o] = j < 0 ? p0 - p1 : p0;
                piece[o + 1] = p1;
                piece[o + 2] = 0.0;
                piece[o + 3] = 0.0;
            end else begin
                p0 = raw(supply, first + j);
                p1 = raw(supply, first + j + 1);
                prior = j > 0 ? raw(supply, first + j - 1) : 2.0 * p0 - p1;
                next = j + 2 < n ? raw(supply, first + j + 2) : 2.0 * p1 - p0;
                piece[o] = p0;
                piece[o + 1] = 0.5 * (p1 - prior);
                piece[o + 2] = prior - 2.5 * p0 + 2.0 * p1 - 0.5 * next;
                piece[o + 3] = -0.5 * prior + 1.5 * p0 - 1.5 * p1 + 0.5 * next;
            end
        end
    endtask

    task automatic build_pieces();
        integer r, k, m, row;
        row_size = (vi_count + 1) * 8;
        plane_size = vo_count * row_size;
        range_base[0] = 0;
        range_base[1] = ibp_count[0] * plane_size;
        piece = new[(ibp_count[0] + ibp_count[1]) * plane_size];
        for (r = 0; r < 2; r++)
            for (k = 0; k < ibp_count[r]; k++)
                for (m = 0; m < vo_count; m++) begin
                    row = raw_base[r] + k * vo_count + m;
                    fill(range_base[r] + k * plane_size + m * row_size, row * vi_count, 1'b0);
                    fill(range_base[r] + k * plane_size + m * row_size, row * vi_count, 1'b1);
                end
        raw_iout.delete();
        raw_idd.delete();
    endtask

    // Describing function along vi = vi_c + a1 cos(t), vo = vo_c - a2 cos(t) at one IBP: the
    // fundamental's transconductance, the mean current into XOUT with its slopes in both pin
    // averages, and the mean supply current. Midpoint rule in t over [0, pi].
    task automatic describe(input real vi_c, input real vo_c, input real a1, input real a2,
                            input real ibp_v, input integer r, input integer count,
                            output real g, output real mean, output real slope_vi,
                            output real slope_vo, output real supply);
        integer n, k, j, m, i00, i01, i10, i11, b0, b1;
        real u, x, s, t, c, p00, p01, p10, p11, d00, d01, d10, d11, lo, hi, value;
        real sum_cos, sum, sum_vi, sum_vo, sum_idd;

        k = 0;
        u = 0.0;
        if (ibp_v >= ibp_full[r]) begin
            k = ibp_count[r] - 2;
            u = 1.0;
        end else if (ibp_v > 0.0) begin
            while (ibp_grid[ibp_first[r] + k + 1] <= ibp_v) k++;
            u = (ibp_v - ibp_grid[ibp_first[r] + k])
                / (ibp_grid[ibp_first[r] + k + 1] - ibp_grid[ibp_first[r] + k]);
        end
        b0 = range_base[r] + k * plane_size;
        b1 = b0 + plane_size;

        sum_cos = 0.0;
        sum = 0.0;
        sum_vi = 0.0;
        sum_vo = 0.0;
        sum_idd = 0.0;
        for (n = 0; n < count; n++) begin
            c = count == points ? cosine[n] : $cos((n + 0.5) * PI / count);

            x = (vi_c + a1 * c - vi_start) / vi_step;
            if (x < 0.0) j = -1;
            else if (x >= vi_count - 1) j = vi_count - 1;
            else j = $rtoi(x);
            s = x - j;
            x = (vo_c - a2 * c - vo_start) / vo_step;
            if (x < 0.0) m = 0;
            else if (x >= vo_count - 2) m = vo_count - 2;
            else m = $rtoi(x);
            t = x - m;

            i00 = b0 + m * row_size + (j + 1) * 8;
            i01 = i00 + row_size;
            i10 = i00 + plane_size;
            i11 = i10 + row_size;

            // iout and its slope in XIN at the four corners
            p00 = ((piece[i00 + 3] * s + piece[i00 + 2]) * s + piece[i00 + 1]) * s + piece[i00];
            p01 = ((piece[i01 + 3] * s + piece[i01 + 2]) * s + piece[i01 + 1]) * s + piece[i01];
            p10 = ((piece[i10 + 3] * s + piece[i10 + 2]) * s + piece[i10 + 1]) * s + piece[i10];
            p11 = ((piece[i11 + 3] * s + piece[i11 + 2]) * s + piece[i11 + 1]) * s + piece[i11];
            d00 = (3.0 * piece[i00 + 3] * s + 2.0 * piece[i00 + 2]) * s + piece[i00 + 1];
            d01 = (3.0 * piece[i01 + 3] * s + 2.0 * piece[i01 + 2]) * s + piece[i01 + 1];
            d10 = (3.0 * piece[i10 + 3] * s + 2.0 * piece[i10 + 2]) * s + piece[i10 + 1];
            d11 = (3.0 * piece[i11 + 3] * s + 2.0 * piece[i11 + 2]) * s + piece[i11 + 1];
            lo = p00 + t * (p01 - p00);
            hi = p10 + t * (p11 - p10);
            value = lo + u * (hi - lo);
            sum_cos = sum_cos + value * c;
            sum = sum + value;
            lo = d00 + t * (d01 - d00);
            hi = d10 + t * (d11 - d10);
            sum_vi = sum_vi + lo + u * (hi - lo);
            sum_vo = sum_vo + (p01 - p00) + u * ((p11 - p10) - (p01 - p00));

            // supply current
            p00 = ((piece[i00 + 7] * s + piece[i00 + 6]) * s + piece[i00 + 5]) * s + piece[i00 + 4];
            p01 = ((piece[i01 + 7] * s + piece[i01 + 6]) * s + piece[i01 + 5]) * s + piece[i01 + 4];
            p10 = ((piece[i10 + 7] * s + piece[i10 + 6]) * s + piece[i10 + 5]) * s + piece[i10 + 4];
            p11 = ((piece[i11 + 7] * s + piece[i11 + 6]) * s + piece[i11 + 5]) * s + piece[i11 + 4];
            lo = p00 + t * (p01 - p00);
            hi = p10 + t * (p11 - p10);
            sum_idd = sum_idd + lo + u * (hi - lo);
        end

        mean = sum / count;
        slope_vi = sum_vi / (count * vi_step);
        slope_vo = sum_vo / (count * vo_step);
        supply = sum_idd / count;
        g = a1 > 0.0 ? -2.0 * sum_cos / (count * a1) : -slope_vi;
    endtask

    // port seen by the motional arm at a transconductance g: Z = S / D with S = Y1 + Y2 + g and
    // D = Y1 Y2 + Yf S, each Y a conductance and a capacitance at the crystal's frequency
    task automatic network(input real g, input integer r);
        real y1_re, y1_im, y2_re, y2_im, yf_re, yf_im, s_re, s_im, d_re, d_im, size_d;
        y1_re = g1[r];
        y1_im = omega * c1t[r];
        y2_re = g2[r];
        y2_im = omega * c2t[r];
        yf_re = gx[r];
        yf_im = omega * cb[r];
        s_re = y1_re + y2_re + g;
        s_im = y1_im + y2_im;
        d_re = y1_re * y2_re - y1_im * y2_im + yf_re * s_re - yf_im * s_im;
        d_im = y1_re * y2_im + y1_im * y2_re + yf_re * s_im + yf_im * s_re;
        size_d = d_re * d_re + d_im * d_im;
        rneg = -(s_re * d_re + s_im * d_im) / size_d;
        k_swing = $sqrt((s_re * s_re + s_im * s_im) / size_d);
        k_xin = $sqrt(y2_re * y2_re + y2_im * y2_im) / $sqrt(size_d);
        k_xout = $sqrt((y1_re + g) * (y1_re + g) + y1_im * y1_im) / $sqrt(size_d);
    endtask

    // loop tables: FILT against A and IBP against FILT for one detector row set
    function automatic real det_filt_at(input integer j, input real a);
        integer i, last;
        last = -1;
        foreach (det_j[i]) begin
            if (det_j[i] != j) continue;
            if (last >= 0 && a < det_a[i])
                return det_filt[last] + (det_filt[i] - det_filt[last]) * (a - det_a[last]) / (det_a[i] - det_a[last]);
            if (last < 0 && a <= det_a[i]) return det_filt[i];
            last = i;
        end
        return det_filt[last];
    endfunction

    function automatic real det_ibp_at(input integer j, input real f);
        integer i, last;
        last = -1;
        foreach (det_j[i]) begin
            if (det_j[i] != j) continue;
            if (last >= 0 && f < det_filt[i] && det_filt[i] > det_filt[last])
                return det_ibp[last] + (det_ibp[i] - det_ibp[last]) * (f - det_filt[last]) / (det_filt[i] - det_filt[last]);
            if (last < 0 && f <= det_filt[i]) return det_ibp[i];
            last = i;
        end
        return det_ibp[last];
    endfunction

    // sorted breakpoints of both row sets, duplicates dropped
    real points_out[$];

    function automatic void breakpoints(input integer j0, input integer j1, input bit of_filt);
        real value;
        integer at;
        points_out.delete();
        foreach (det_j[i]) begin
            if (det_j[i] != j0 && det_j[i] != j1) continue;
            value = of_filt ? det_filt[i] : det_a[i];
            at = 0;
            while (at < points_out.size() && points_out[at] < value) at++;
            if (at < points_out.size() && points_out[at] == value) continue;
            points_out.insert(at, value);
        end
    endfunction

    task automatic loop_tables(input integer r);
        integer j0, j1;
        real f, w, freq;
        f = fosc_range[r];

        // the nearest table frequency on each side, or the nearest one outside the tables
        j0 = -1;
        j1 = -1;
        for (integer j = 0; j < attack_tau.size(); j++) begin
            freq = det_freq[det_first(j)];
            if (freq <= f && (j0 < 0 || freq > det_freq[det_first(j0)])) j0 = j;
            if (freq >= f && (j1 < 0 || freq < det_freq[det_first(j1)])) j1 = j;
        end
        if (j0 < 0) j0 = j1;
        if (j1 < 0) j1 = j0;
        w = 0.0;
        if (j0 != j1)
            w = $ln(f / det_freq[det_first(j0)]) / $ln(det_freq[det_first(j1)] / det_freq[det_first(j0)]);
        tau[r] = (1.0 - w) * attack_tau[j0] + w * attack_tau[j1];
        rate[r] = (1.0 - w) * release_rate[j0] + w * release_rate[j1];

        breakpoints(j0, j1, 1'b0);
        filt_start[r] = filt_x.size();
        filt_count[r] = points_out.size();
        foreach (points_out[i]) begin
            filt_x.push_back(points_out[i]);
            filt_y.push_back((1.0 - w) * det_filt_at(j0, points_out[i]) + w * det_filt_at(j1, points_out[i]));
        end
        breakpoints(j0, j1, 1'b1);
        ibp_start[r] = ibp_x.size();
        ibp_table_count[r] = points_out.size();
        foreach (points_out[i]) begin
            ibp_x.push_back(points_out[i]);
            ibp_y.push_back((1.0 - w) * det_ibp_at(j0, points_out[i]) + w * det_ibp_at(j1, points_out[i]));
        end
    endtask

    // table lookups that walk from the last segment used
    function automatic real filt_target(input real a);
        integer first, last;
        first = filt_start[range_now];
        last = first + filt_count[range_now] - 1;
        if (a <= filt_x[first]) return filt_y[first];
        if (a >= filt_x[last]) return filt_y[last];
        if (filt_segment < first || filt_segment >= last) filt_segment = first;
        while (a < filt_x[filt_segment]) filt_segment--;
        while (a >= filt_x[filt_segment + 1]) filt_segment++;
        return filt_y[filt_segment] + (filt_y[filt_segment + 1] - filt_y[filt_segment])
               * (a - filt_x[filt_segment]) / (filt_x[filt_segment + 1] - filt_x[filt_segment]);
    endfunction

    function automatic real ibp_of(input real f);
        integer first, last;
        first = ibp_start[range_now];
        last = first + ibp_table_count[range_now] - 1;
        if (f <= ibp_x[first]) return ibp_y[first];
        if (f >= ibp_x[last]) return ibp_y[last];
        if (ibp_segment < first || ibp_segment >= last) ibp_segment = first;
        while (f < ibp_x[ibp_segment]) ibp_segment--;
        while (f >= ibp_x[ibp_segment + 1]) ibp_segment++;
        return ibp_y[ibp_segment] + (ibp_y[ibp_segment + 1] - ibp_y[ibp_segment])
               * (f - ibp_x[ibp_segment]) / (ibp_x[ibp_segment + 1] - ibp_x[ibp_segment]);
    endfunction

    task automatic setup();
        real load, unused, supply;
        if (params_file == "") $fatal(1, "punkel: no parameter file given (PARAMS)");
        if (f_xtal <= 0.0 || cm <= 0.0 || esr <= 0.0 || c0 < 0.0 || cpad < 0.0)
            $fatal(1, "punkel: crystal needs F_XTAL, CM and ESR above zero and C0, CPAD not below");
        if (v_mot0 <= 0.0 || dt <= 0.0 || points < 4)
            $fatal(1, "punkel: V_MOT0 and DT must be positive and POINTS at least 4");
        read_head();
        check_head();
        read_grid();
        build_pieces();

        omega = 2.0 * PI * f_xtal;
        lm = 1.0 / (omega * omega * cm);
        current = v_mot0 / (omega * lm);
        cosine = new[points];
        for (integer n = 0; n < points; n++) cosine[n] = $cos((n + 0.5) * PI / points);

        for (integer r = 0; r < 2; r++) begin
            c1t[r] = c1[r] + cpad;
            c2t[r] = c2[r] + cpad;
            cb[r] = c0 + cx[r];
            load = c1t[r] * c2t[r] / (c1t[r] + c2t[r]);
            fosc_range[r] = f_xtal * $sqrt(1.0 + cm / (cb[r] + load));
            ibp_full[r] = ibp_grid[ibp_first[r] + ibp_count[r] - 1];
            describe(vin_rest[r], vout_rest[r], 0.0, 0.0, ibp_rest, r, 1, unused, unused, unused, unused,
                     supply);
            iddgm_rest[r] = supply;
            loop_tables(r);
            attack_decay[r] = $exp(-dt / tau[r]);
        end
        range_now = RANGE === 1'b1 ? 1 : 0;
        f_osc = fosc_range[range_now];
        network(0.0, range_now);
        idd = idd_off;
    endtask

    // One step of every state. The describing function is most of a step's cost, so it is
    // evaluated again only when a pin average has moved by refresh_v, XIN's amplitude by
    // refresh_rel (plus refresh_v) or IBP by refresh_rel of the top plane. In between, the mean
    // current follows its slopes. With both tolerances at 0 it runs at every step.
    task automatic step();
        integer r;
        real a1, a2, target, half, conductance, m11, m12, m21, m22, f1, f2, det, drop;
        r = RANGE === 1'b1 ? 1 : 0;
        if (r != range_now) begin
            range_now = r;
            f_osc = fosc_range[r];
            filt_segment = 0;
            ibp_segment = 0;
            fresh = 1'b0;
        end

        // EN low: core and loop reset, pins at VSS at once, the crystal rings down
        if (EN !== 1'b1) begin
            if (en_now || !fresh) begin
                en_now = 1'b0;
                gm = 0.0;
                iavg = 0.0;
                iddgm = 0.0;
                network(0.0, r);
                fresh = 1'b1;
            end
            slicing = 1'b0;
            filt = 0.0;
            ibp = 0.0;
            vin_avg = 0.0;
            vout_avg = 0.0;
            current = current * $exp((rneg - esr) / (2.0 * lm) * dt);
        end else begin
            if (!en_now) begin
                en_now = 1'b1;
                fresh = 1'b0;
                filt = 0.0;
                ibp = ibp_of(filt);
            end

            // a1 and a2 come from the last step's Gm
            a1 = current * k_xin;
            a2 = current * k_xout;
            if (!fresh || $abs(vin_avg - vin_ref) > refresh_v || $abs(vout_avg - vout_ref) > refresh_v
                || $abs(a1 - xin_ref) > refresh_rel * xin_ref + refresh_v
                || $abs(ibp - ibp_ref) > refresh_rel * ibp_full[r]) begin
                describe(vin_avg, vout_avg, a1, a2, ibp, r, points, gm, iavg_ref, slope_vin, slope_vout, iddgm);
                vin_ref = vin_avg;
                vout_ref = vout_avg;
                xin_ref = a1;
                ibp_ref = ibp;
                fresh = 1'b1;
                network(gm, r);
            end
            iavg = iavg_ref + slope_vin * (vin_avg - vin_ref) + slope_vout * (vout_avg - vout_ref);

            // envelope
            current = current * $exp((rneg - esr) / (2.0 * lm) * dt);

            // Pin averages, linearised trapezoidal step. The slopes of the mean current are those
            // of the interpolated grid along the trajectory, which finite differences of the
            // mean would only approximate.
            half = 0.5 * dt;
            conductance = 1.0 / rfb;
            m11 = c1t[r] + cb[r] + half * conductance;
            m12 = -cb[r] - half * conductance;
            m21 = -cb[r] - half * (slope_vin + conductance);
            m22 = c2t[r] + cb[r] - half * (slope_vout - conductance);
            f1 = dt * (vout_avg - vin_avg) * conductance;
            f2 = dt * (iavg - (vout_avg - vin_avg) * conductance);
            det = m11 * m22 - m12 * m21;
            vin_avg = vin_avg + (f1 * m22 - m12 * f2) / det;
            vout_avg = vout_avg + (m11 * f2 - m21 * f1) / det;

            // loop filter: exponential attack, release no faster than the bleed
            target = filt_target(a2);
            if (target >= filt) begin
                filt = target + (filt - target) * attack_decay[r];
            end else begin
                drop = target + (filt - target) * attack_decay[r];
                filt = filt - rate[r] * dt > drop ? filt - rate[r] * dt : drop;
            end
            ibp = ibp_of(filt);
        end

        swing = current * k_swing;
        xin_amp = current * k_xin;
        xout_amp = current * k_xout;
        motional = current * omega * lm;

        // slicer, with 10 % hysteresis so that CLK does not chatter at the threshold
        if (en_now) begin
            if (swing > slicer_vth[r]) slicing = 1'b1;
            else if (swing < 0.9 * slicer_vth[r]) slicing = 1'b0;
            idd = idd_rest[r] - iddgm_rest[r] + iddgm + (slicing ? slicer_idd[r] * f_osc / slicer_f[r] : 0.0);
        end else begin
            idd = idd_off;
        end
        -> stepped;
    endtask

    // a harness may overwrite the settings at time 0, so setup waits out that time slot's
    // active region
    initial begin
        #0;
        setup();
        ready = 1'b1;
        forever begin
            step();
            #(dt);
        end
    end

    // CLK: edges on a phase-continuous grid at f_osc, high halves only while slicing
    real edge_time = 0.0;
    bit clock_high = 1'b0;

    initial begin
        wait (ready);
        edge_time = $realtime;
        forever begin
            edge_time = edge_time + 0.5 / f_osc;
            #(edge_time - $realtime);
            clock_high = !clock_high;
            CLK = clock_high && slicing && EN === 1'b1;
        end
    end

    always @(EN)
        if (EN !== 1'b1) begin
            CLK = 1'b0;
            slicing = 1'b0;
        end
endmodule
