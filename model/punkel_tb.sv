`timescale 1s / 1fs

// Self-checking testbench of the model on two bench crystals, +params=FILE
module punkel_tb;
    localparam real PI = 3.14159265358979323846;
    localparam real EN_TIME = 1e-6;
    localparam real REST_TIME = EN_TIME + 30e-6;
    localparam real OFF_TIME = 1.0e-3;
    localparam real OFF_LENGTH = 50e-6;
    localparam real END_TIME = 3.0e-3;
    localparam real EDGES_FROM = 2.0e-3;

    string params;
    integer checks = 0;

    // 16 MHz with a small C0 (overdriven), range H
    logic en16 = 1'b0;
    logic clk16;
    real swing16, idd16;
    punkel #(.F_XTAL(16e6), .CM(8e-15), .ESR(40.0), .C0(1e-12)) x16 (
        .EN(en16), .RANGE(1'b1), .CLK(clk16), .swing(swing16), .idd(idd16));

    // 32 MHz in both ranges
    logic en32h = 1'b0, en32l = 1'b0;
    logic clk32h, clk32l;
    real swing32h, idd32h, swing32l, idd32l;
    punkel #(.F_XTAL(32e6), .CM(6e-15), .ESR(40.0), .C0(3e-12)) x32h (
        .EN(en32h), .RANGE(1'b1), .CLK(clk32h), .swing(swing32h), .idd(idd32h));
    punkel #(.F_XTAL(32e6), .CM(6e-15), .ESR(40.0), .C0(3e-12)) x32l (
        .EN(en32l), .RANGE(1'b0), .CLK(clk32l), .swing(swing32l), .idd(idd32l));

    function automatic void check(input bit good, input string text);
        if (!good) $fatal(1, "punkel_tb: failed: %s", text);
        checks++;
    endfunction

    initial begin
        if (!$value$plusargs("params=%s", params)) $fatal(1, "punkel_tb: needs the plusarg +params");
        x16.params_file = params;
        x32h.params_file = params;
        x32l.params_file = params;
    end

    // CLK never X or Z and never high while its EN is low (each monitor counts once at the end)
    always @(clk16)
        if ($isunknown(clk16) || (clk16 && en16 !== 1'b1)) check(1'b0, "16 MHz CLK known, low while EN is low");
    always @(clk32h)
        if ($isunknown(clk32h) || (clk32h && en32h !== 1'b1)) check(1'b0, "32 MHz H CLK known, low while EN is low");
    always @(clk32l)
        if ($isunknown(clk32l) || (clk32l && en32l !== 1'b1)) check(1'b0, "32 MHz L CLK known, low while EN is low");

    initial begin
        #0;
        check(clk16 === 1'b0 && clk32h === 1'b0 && clk32l === 1'b0, "every CLK low at time 0");
        #(EN_TIME - 1e-9);
        check(clk16 === 1'b0 && clk32h === 1'b0 && clk32l === 1'b0, "every CLK low before EN");
        #1e-9;
        en16 = 1'b1;
        en32h = 1'b1;
        en32l = 1'b1;
    end

    // describing function: the model's rule against a fine one at 0.3 V on XIN
    task automatic rule(input string where, input real vin, input real vout, input real ibp, input integer r);
        real coarse, fine, unused, ratio;
        ratio = x16.c1[r] / x16.c2[r];
        x16.describe(vin, vout, 0.3, 0.3 * ratio, ibp, r, x16.points, coarse, unused, unused, unused, unused);
        x16.describe(vin, vout, 0.3, 0.3 * ratio, ibp, r, 4000, fine, unused, unused, unused, unused);
        $display("punkel_tb: Gm at 0.3 V, %s: %.6g S, fine rule %.6g S", where, coarse, fine);
        check($abs(coarse / fine - 1.0) < 0.005, {"Gm within 0.5 % of a fine rule, ", where});
    endtask

    initial begin
        wait (x16.ready);
        rule("rest H", x16.vin_rest[1], x16.vout_rest[1], x16.ibp_rest, 1);
        rule("rest L", x16.vin_rest[0], x16.vout_rest[0], x16.ibp_rest, 0);
    end

    // range H against L at rest on the 32 MHz crystal
    initial begin
        #(REST_TIME);
        $display("punkel_tb: 32 MHz at rest: -R %.1f ohm (H) %.1f ohm (L), idd %.1f uA (H) %.1f uA (L)",
                 x32h.rneg, x32l.rneg, idd32h * 1e6, idd32l * 1e6);
        check(x32h.rneg > x32l.rneg, "range H has more -R than L at 32 MHz");
        check(idd32h > idd32l, "range H draws more current than L");
        check(x32h.rneg > 40.0, "range H starts the 32 MHz crystal");
        en32l = 1'b0;
    end

    // 16 MHz: swing over the whole run, EN low for a while as the crystal rings
    real at16[$], swing_at16[$], motional_at16[$];
    real next16 = 0.0;
    always @(x16.stepped)
        if ($realtime >= next16) begin
            next16 = next16 + 100e-9;
            at16.push_back($realtime);
            swing_at16.push_back(swing16);
            motional_at16.push_back(x16.motional);
        end

    initial begin
        real ringing, early, late, expected, dead, settled, settled_motional, peak_start, peak_restart, worst, lm;
        integer count;
        #(OFF_TIME);
        ringing = swing16;
        en16 = 1'b0;
        #1e-12;
        check(clk16 === 1'b0, "16 MHz CLK low once EN falls");
        #5e-6;
        early = swing16;
        dead = x16.rneg;
        #40e-6;
        late = swing16;
        lm = 1.0 / (4.0 * PI * PI * 16e6 * 16e6 * 8e-15);
        expected = (40.0 - dead) / (2.0 * lm);
        $display("punkel_tb: 16 MHz with EN low: swing decays at %.1f /s, (ESR + %.2f ohm)/2Lm is %.1f /s, ESR/2Lm %.1f /s",
                 $ln(early / late) / 40e-6, -dead, expected, 40.0 / (2.0 * lm));
        check($abs($ln(early / late) / 40e-6 / expected - 1.0) < 0.01, "16 MHz decay with EN low at (ESR - Rneg)/2Lm");
        check(dead < 0.0 && $ln(early / late) / 40e-6 > 40.0 / (2.0 * lm), "16 MHz decays at least at ESR/2Lm with EN low");
        #(OFF_LENGTH - 45e-6 - 1e-12);
        en16 = 1'b1;
        $display("punkel_tb: 16 MHz EN rises again at %.1f %% of the swing before it fell", swing16 / ringing * 100.0);
        check(swing16 > 0.5 * ringing, "16 MHz still rings when EN rises again");

        #(END_TIME - OFF_TIME - OFF_LENGTH);
        settled = 0.0;
        settled_motional = 0.0;
        count = 0;
        foreach (at16[i])
            if (at16[i] >= END_TIME - 0.1 * (END_TIME - OFF_TIME)) begin
                settled += swing_at16[i];
                settled_motional += motional_at16[i];
                count++;
            end
        settled /= count;
        settled_motional /= count;
        peak_start = 0.0;
        peak_restart = 0.0;
        worst = 0.0;
        // Overshoot is the crystal's: the pin swing maps the motional amplitude through the port,
        // which moves for a few us while the pins' averages come back after EN rises.
        foreach (at16[i]) begin
            if (at16[i] < OFF_TIME && motional_at16[i] > peak_start) peak_start = motional_at16[i];
            if (at16[i] > OFF_TIME + OFF_LENGTH && motional_at16[i] > peak_restart) peak_restart = motional_at16[i];
            if (at16[i] >= END_TIME - 0.2 * (END_TIME - OFF_TIME) && $abs(swing_at16[i] / settled - 1.0) > worst)
                worst = $abs(swing_at16[i] / settled - 1.0);
        end
        $display("punkel_tb: 16 MHz settled swing %.4f V, overshoot %.2f %% from EN, %.2f %% after the restart, %.3f %% over the last 20 %%",
                 settled, (peak_start / settled_motional - 1.0) * 100.0, (peak_restart / settled_motional - 1.0) * 100.0,
                 worst * 100.0);
        check(peak_start < 1.2 * settled_motional, "16 MHz overshoot from EN under 20 %");
        check(peak_restart < 1.2 * settled_motional, "16 MHz overshoot after the restart under 20 %");
        check(worst < 0.005, "16 MHz swing still within 0.5 % over the last 20 % of the run");
        check(ringing > 0.95 * settled && ringing < 1.05 * settled, "16 MHz settled before EN fell");
    end

    // 32 MHz H: CLK's frequency and duty from its edges after start-up
    real first_rise = -1.0, last_rise = 0.0, high_time = 0.0, rise_time = 0.0;
    integer rises = 0, falls = 0;
    always @(clk32h)
        if ($realtime >= EDGES_FROM) begin
            if (clk32h === 1'b1) begin
                if (first_rise < 0.0) first_rise = $realtime;
                last_rise = $realtime;
                rise_time = $realtime;
                rises++;
            end else if (rises > 0) begin
                high_time += $realtime - rise_time;
                falls++;
            end
        end

    initial begin
        real frequency, duty;
        #(END_TIME + 1e-9);
        check(rises > 1000, "32 MHz H CLK toggles after start-up");
        frequency = (rises - 1) / (last_rise - first_rise);
        duty = high_time / falls * frequency;
        $display("punkel_tb: 32 MHz H CLK at %.3f Hz against f_osc %.3f Hz (%.3f ppm), duty %.3f %%, swing %.4f V",
                 frequency, x32h.f_osc, (frequency / x32h.f_osc - 1.0) * 1e6, duty * 100.0, swing32h);
        check($abs(frequency / x32h.f_osc - 1.0) < 10e-6, "32 MHz H CLK within 10 ppm of f_osc");
        check($abs(duty - 0.5) < 0.001, "32 MHz H CLK at 50 % duty");
        rule("16 MHz settled pins", x16.vin_avg, x16.vout_avg, x16.ibp, 1);
        checks += 3;
        $display("tb: %0d checks passed", checks);
        $finish;
    end
endmodule
