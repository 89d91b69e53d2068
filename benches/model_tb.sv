// Drives pa_model in one mode with a single-tone power sweep or two-tone envelopes and writes what comes out.
`timescale 1ns / 100ps

module model_tb;

    localparam real TWO_PI = 6.28318530717959;

    logic       SPDT_HP = 1'b0, SPDT_LP = 1'b0, S1_ON = 1'b0, S2_ON = 1'b0;
    logic       EN_REF = 1'b0, EN_HP = 1'b0, EN_LP = 1'b0;
    logic [1:0] mode, expected;
    real        in_re = 0.0, in_im = 0.0, out_re, out_im;

    pa_model dut (.*);

    // Names are packed vectors, which Icarus compares with string literals as numbers
    logic [8*16-1:0]  run, wanted;
    logic [8*256-1:0] out_name;
    real   from_dbm, to_dbm, step_dbm, tone_a_hz, tone_b_hz, period_s;
    int    samples, file;

    // Plusargs
    // Every one that a run needs must be given, so a mistyped name stops the run.
    task automatic need_real(input string name, output real value);
        string pattern;
        pattern = {name, "=%f"};
        if (!$value$plusargs(pattern, value))
            $fatal(1, "model_tb: +%s is missing", name);
    endtask

    // Power of an envelope in dBm
    function automatic real dbm(input real re, input real im);
        return 10.0 * $log10(re * re + im * im);
    endfunction

    initial begin
        if (!$value$plusargs("run=%s", run) || !$value$plusargs("mode=%s", wanted)
            || !$value$plusargs("out=%s", out_name))
            $fatal(1, "model_tb: give +run, +mode and +out");
        need_real("from_dbm", from_dbm);
        need_real("to_dbm", to_dbm);
        need_real("step_dbm", step_dbm);
        if (step_dbm <= 0.0 || to_dbm < from_dbm)
            $fatal(1, "model_tb: the levels run from %f to %f dBm in steps of %f dB", from_dbm, to_dbm, step_dbm);

        // Arms and enables of the mode
        if (wanted == "hp") begin
            {SPDT_HP, S2_ON, EN_HP, EN_REF} = '1;
            expected = 2'b10;
        end else if (wanted == "lp") begin
            {SPDT_LP, S1_ON, EN_LP, EN_REF} = '1;
            expected = 2'b01;
        end else if (wanted == "off")
            expected = 2'b00;
        else
            $fatal(1, "model_tb: +mode=%0s is not hp, lp or off", wanted);

        file = $fopen(out_name, "w");
        if (file == 0)
            $fatal(1, "model_tb: cannot write %s", out_name);
        #1;

        // Single tone: available input power against output power and phase
        if (run == "sweep") begin
            $fdisplay(file, "# pin_dbm pout_dbm phase_deg");
            for (real level = from_dbm; level <= to_dbm + step_dbm / 1000.0; level += step_dbm) begin
                in_re = 10.0 ** (level / 20.0);
                in_im = 0.0;
                #1;
                if (mode != expected)
                    $fatal(1, "model_tb: the model decodes mode %b for %s", mode, wanted);
                $fdisplay(file, "%.6f %.6f %.6f", level, dbm(out_re, out_im), $atan2(out_im, out_re) * 360.0 / TWO_PI);
            end

        // Two tones of equal available power at offsets tone_a and tone_b from the carrier,
        // sampled over one whole period of the envelope
        end else if (run == "two_tone") begin
            need_real("tone_a_hz", tone_a_hz);
            need_real("tone_b_hz", tone_b_hz);
            need_real("period_s", period_s);
            if (!$value$plusargs("samples=%d", samples) || samples < 16)
                $fatal(1, "model_tb: +samples must be 16 or more");
            $fdisplay(file, "# two_tone tone_a_hz %.9e tone_b_hz %.9e period_s %.9e samples %0d", tone_a_hz, tone_b_hz, period_s, samples);
            $fdisplay(file, "# tone_dbm sample in_re in_im out_re out_im");
            for (real level = from_dbm; level <= to_dbm + step_dbm / 1000.0; level += step_dbm) begin
                real amplitude, time_s;
                amplitude = 10.0 ** (level / 20.0);
                for (int sample = 0; sample < samples; sample++) begin
                    time_s = period_s * sample / samples;
                    in_re = amplitude * ($cos(TWO_PI * tone_a_hz * time_s) + $cos(TWO_PI * tone_b_hz * time_s));
                    in_im = amplitude * ($sin(TWO_PI * tone_a_hz * time_s) + $sin(TWO_PI * tone_b_hz * time_s));
                    #1;
                    $fdisplay(file, "%.6f %0d %.9e %.9e %.9e %.9e", level, sample, in_re, in_im, out_re, out_im);
                end
            end
        end else
            $fatal(1, "model_tb: +run=%0s is not sweep or two_tone", run);

        $fclose(file);
        $finish;
    end

endmodule
