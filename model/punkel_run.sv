`timescale 1s / 1fs

// One crystal on the model from EN, figures printed as name = number lines
module punkel_run;
    localparam real EN_TIME = 1e-6;
    localparam real SAMPLE = 100e-9;
    localparam real CSV_STEP = 1e-6;

    logic en = 1'b0;
    logic range_pin = 1'b0;
    logic clk;
    real swing, idd;

    punkel model (.EN(en), .RANGE(range_pin), .CLK(clk), .swing(swing), .idd(idd));

    string params, name, csv;
    real f, cm, esr, c0, tstop;
    integer range_value, csv_handle = 0;
    bit failed = 1'b0;

    // envelope samples
    real at[$], swing_at[$], rneg_at[$], idd_at[$], motional_at[$], vin_at[$], vout_at[$];
    real next_sample = 0.0, next_csv = 0.0;

    // CLK over the last 10 %
    real first_edge = -1.0, last_edge = -1.0;
    integer edges = 0;

    function automatic void error(input string text);
        $display("error: %s: %s", name, text);
        failed = 1'b1;
    endfunction

    function automatic void need(input bit found, input string plusarg);
        if (!found) begin
            $display("error: punkel_run needs the plusarg +%s", plusarg);
            $fatal(1, "punkel_run: missing plusarg");
        end
    endfunction

    // settings reach the model before its setup, which waits out time 0's active region
    initial begin
        need($value$plusargs("params=%s", params), "params");
        need($value$plusargs("f=%f", f), "f");
        need($value$plusargs("cm=%f", cm), "cm");
        need($value$plusargs("esr=%f", esr), "esr");
        need($value$plusargs("c0=%f", c0), "c0");
        need($value$plusargs("range=%d", range_value), "range (0 or 1)");
        need($value$plusargs("tstop=%f", tstop), "tstop");
        need($value$plusargs("name=%s", name), "name");
        if (range_value != 0 && range_value != 1) need(1'b0, "range (0 or 1)");
        if (tstop <= 20 * EN_TIME) need(1'b0, "tstop (above 20 us)");
        model.params_file = params;
        model.f_xtal = f;
        model.cm = cm;
        model.esr = esr;
        model.c0 = c0;
        range_pin = range_value[0];
        if ($value$plusargs("csv=%s", csv)) begin
            csv_handle = $fopen(csv, "w");
            if (csv_handle == 0) need(1'b0, "csv (a file that can be written)");
            $fdisplay(csv_handle, "# time s,swing V,xin_amp V,xout_amp V,filt V,ibp A,vin_avg V,vout_avg V,idd A");
        end
        #(EN_TIME) en = 1'b1;
    end

    always @(model.stepped) begin
        if ($realtime >= next_sample) begin
            next_sample = next_sample + SAMPLE;
            at.push_back($realtime);
            swing_at.push_back(swing);
            rneg_at.push_back(model.rneg);
            idd_at.push_back(idd);
            motional_at.push_back(model.motional);
            vin_at.push_back(model.vin_avg);
            vout_at.push_back(model.vout_avg);
            if (swing != swing || idd != idd) begin
                error("swing or idd is not a number");
                $fatal(1, "punkel_run: bad model output");
            end
        end
        if (csv_handle != 0 && $realtime >= next_csv) begin
            next_csv = next_csv + CSV_STEP;
            $fdisplay(csv_handle, "%.6e,%.6e,%.6e,%.6e,%.6e,%.6e,%.6e,%.6e,%.6e", $realtime, swing,
                      model.xin_amp, model.xout_amp, model.filt, model.ibp, model.vin_avg,
                      model.vout_avg, idd);
        end
    end

    always @(clk)
        if ($isunknown(clk)) begin
            error("CLK is X or Z");
            $fatal(1, "punkel_run: CLK unknown");
        end

    always @(posedge clk)
        if ($realtime >= 0.9 * tstop) begin
            if (first_edge < 0.0) first_edge = $realtime;
            last_edge = $realtime;
            edges++;
        end

    initial begin
        real settled, crossing, peak, worst, supply, drive, im, rneg, rneg_time;
        real vin_final, vout_final, pins_time;
        integer count, first, i;
        #0;
        #(tstop);

        // settled swing, supply and drive over the last 10 %
        settled = 0.0;
        supply = 0.0;
        drive = 0.0;
        count = 0;
        foreach (at[i])
            if (at[i] >= 0.9 * tstop) begin
                settled += swing_at[i];
                supply += idd_at[i];
                im = motional_at[i] * 2.0 * 3.14159265358979323846 * f * cm;
                drive += 0.5 * im * im * esr;
                count++;
            end
        settled /= count;
        supply /= count;
        drive /= count;

        // EN to 90 % of the settled swing, interpolated between samples
        crossing = -1.0;
        first = -1;
        for (i = 1; i < at.size(); i++)
            if (at[i] > EN_TIME && swing_at[i] >= 0.9 * settled) begin
                crossing = at[i - 1] + (at[i] - at[i - 1]) * (0.9 * settled - swing_at[i - 1])
                        / (swing_at[i] - swing_at[i - 1]);
                first = i;
                break;
            end

        peak = 0.0;
        if (first >= 0)
            for (i = first; i < at.size(); i++) if (swing_at[i] > peak) peak = swing_at[i];
        worst = 0.0;
        foreach (at[i])
            if (at[i] >= 0.8 * tstop && $abs(swing_at[i] / settled - 1.0) > worst)
                worst = $abs(swing_at[i] / settled - 1.0);

        // small-signal -R 30 us after EN, or earlier if the swing reaches 1 % of settled first
        rneg = 0.0;
        rneg_time = 0.0;
        foreach (at[i]) begin
            if (at[i] <= EN_TIME) continue;
            if (swing_at[i] >= 0.01 * settled || at[i] > EN_TIME + 30e-6) break;
            rneg = rneg_at[i];
            rneg_time = at[i] - EN_TIME;
        end

        // Pin averages within 5 mV of their values 80 us after EN, as the transistor start bench
        // reads them; the swing is still far below the slicer's threshold then.
        vin_final = 0.0;
        vout_final = 0.0;
        foreach (at[i])
            if (at[i] <= EN_TIME + 80e-6) begin
                vin_final = vin_at[i];
                vout_final = vout_at[i];
            end
        pins_time = 0.0;
        foreach (at[i])
            if (at[i] > EN_TIME && at[i] <= EN_TIME + 80e-6
                && ($abs(vin_at[i] - vin_final) > 5e-3 || $abs(vout_at[i] - vout_final) > 5e-3))
                pins_time = at[i] - EN_TIME;

        $display("rneg_%s = %.6g", name, rneg);
        $display("pins_settle_%s_us = %.4g", name, pins_time * 1e6);
        $display("rneg_%s_at_us = %.4g", name, rneg_time * 1e6);
        if (crossing >= 0.0) $display("startup_%s_us = %.6g", name, (crossing - EN_TIME) * 1e6);
        $display("swing_%s = %.6g", name, settled);
        if (crossing >= 0.0) $display("overshoot_%s_pct = %.4g", name, peak > settled ? (peak / settled - 1.0) * 100.0 : 0.0);
        $display("settle_%s_pct = %.4g", name, worst * 100.0);
        $display("idd_%s_ua = %.6g", name, supply * 1e6);
        if (edges >= 2) $display("fosc_%s_hz = %.10g", name, (edges - 1) / (last_edge - first_edge));
        $display("drive_%s_uw = %.6g", name, drive * 1e6);

        if (rneg_time == 0.0) error("the swing reached 1 % of its settled value before the first sample after EN");
        if (crossing < 0.0) error("the swing never reaches 90 % of its settled value");
        if (settled < 2.0 * model.slicer_vth[model.range_now])
            error("the swing settles under twice the slicer threshold");
        if (edges < 2) error("CLK does not toggle over the last 10 % of the run");
        if (csv_handle != 0) $fclose(csv_handle);
        if (failed) $fatal(1, "punkel_run: %s failed", name);
        $finish;
    end
endmodule
