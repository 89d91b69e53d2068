// Complex-envelope model of the caystack PA at 900 MHz. The output envelope is the input envelope
// scaled by the active mode's AM-AM gain and turned by its AM-PM phase, both read from a table
// against available input power and interpolated by monotone cubic segments. The mode is decoded
// from the arms and enables that pa_ctrl drives, and any other mix of them, OFF included, passes
// the off-state leakage from its own table. Envelopes are in sqrt(mW), so |a|^2 is the power in mW.
`timescale 1ns / 100ps

module pa_model #(
    parameter string HP_TABLE = "hp_table.txt",
    parameter string LP_TABLE = "lp_table.txt",
    parameter string OFF_TABLE = "off_table.txt"
) (
    input  logic SPDT_HP,
    input  logic SPDT_LP,
    input  logic S1_ON,
    input  logic S2_ON,
    input  logic EN_REF,
    input  logic EN_HP,
    input  logic EN_LP,
    input  real  in_re,
    input  real  in_im,
    output real  out_re,
    output real  out_im,
    output logic [1:0] mode
);

    localparam logic [1:0] OFF = 2'b00, LP = 2'b01, HP = 2'b10;
    localparam int MOST_ROWS = 128;
    localparam real DEGREE = 3.14159265358979 / 180.0;

    // Tables, one per mode: input power, gain, phase and the cubic's slopes
    real pin_dbm[3][MOST_ROWS];
    real gain_db[3][MOST_ROWS];
    real phase_deg[3][MOST_ROWS];
    real gain_slope[3][MOST_ROWS];
    real phase_slope[3][MOST_ROWS];
    int  rows[3];
    bit  loaded = 1'b0;

    // Table reading
    // A missing file, a line that is not three numbers, a falling input power or fewer than two
    // rows stops the simulation, so that no run goes on with a table it did not read.
    task automatic read_table(input int which, input string path);
        int    file, count;
        string line;
        real   power, gain, phase;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "pa_model: cannot open the table %s", path);
        rows[which] = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            if (line.len() == 0 || line[0] == "#" || line == "\n")
                continue;
            count = $sscanf(line, "%f %f %f", power, gain, phase);
            if (count != 3)
                $fatal(1, "pa_model: %s: not a row of input power, gain and phase: %s", path, line);
            if (rows[which] == MOST_ROWS)
                $fatal(1, "pa_model: %s holds more than %0d rows", path, MOST_ROWS);
            if (rows[which] > 0 && power <= pin_dbm[which][rows[which] - 1])
                $fatal(1, "pa_model: %s: input power does not ascend at %f dBm", path, power);
            pin_dbm[which][rows[which]] = power;
            gain_db[which][rows[which]] = gain;
            phase_deg[which][rows[which]] = phase;
            rows[which]++;
        end
        $fclose(file);
        if (rows[which] < 2)
            $fatal(1, "pa_model: %s holds %0d rows, fewer than 2", path, rows[which]);
    endtask

    // Monotone cubic slopes (Fritsch and Carlson)
    // Each point takes the mean of its two secants, zero at a local extremum, and a segment whose
    // slopes would overshoot has them scaled back, so the curve never rings between rows.
    function automatic real limited(input real slope, input real other, input real secant);
        real ratio, other_ratio, length;
        if (secant == 0.0)
            return 0.0;
        ratio = slope / secant;
        other_ratio = other / secant;
        length = $sqrt(ratio * ratio + other_ratio * other_ratio);
        return length > 3.0 ? 3.0 * ratio / length * secant : slope;
    endfunction

    task automatic fit_slopes(input int which);
        real gain_secant[MOST_ROWS], phase_secant[MOST_ROWS];
        real left, right;
        int  last;

        last = rows[which] - 1;
        for (int k = 0; k < last; k++) begin
            gain_secant[k] = (gain_db[which][k + 1] - gain_db[which][k]) / (pin_dbm[which][k + 1] - pin_dbm[which][k]);
            phase_secant[k] = (phase_deg[which][k + 1] - phase_deg[which][k]) / (pin_dbm[which][k + 1] - pin_dbm[which][k]);
        end

        gain_slope[which][0] = gain_secant[0];
        phase_slope[which][0] = phase_secant[0];
        gain_slope[which][last] = gain_secant[last - 1];
        phase_slope[which][last] = phase_secant[last - 1];
        for (int k = 1; k < last; k++) begin
            gain_slope[which][k] = gain_secant[k - 1] * gain_secant[k] <= 0.0 ? 0.0 : (gain_secant[k - 1] + gain_secant[k]) / 2.0;
            phase_slope[which][k] = phase_secant[k - 1] * phase_secant[k] <= 0.0 ? 0.0 : (phase_secant[k - 1] + phase_secant[k]) / 2.0;
        end

        for (int k = 0; k < last; k++) begin
            left = gain_slope[which][k];
            right = gain_slope[which][k + 1];
            gain_slope[which][k] = limited(left, right, gain_secant[k]);
            gain_slope[which][k + 1] = limited(right, left, gain_secant[k]);
            left = phase_slope[which][k];
            right = phase_slope[which][k + 1];
            phase_slope[which][k] = limited(left, right, phase_secant[k]);
            phase_slope[which][k + 1] = limited(right, left, phase_secant[k]);
        end
    endtask

    initial begin
        read_table(HP, HP_TABLE);
        read_table(LP, LP_TABLE);
        read_table(OFF, OFF_TABLE);
        for (int which = 0; which < 3; which++)
            fit_slopes(which);
        loaded = 1'b1;
    end

    // Cubic Hermite segment between rows k and k + 1
    function automatic real hermite(input real x0, input real x1, input real y0, input real y1,
                                    input real m0, input real m1, input real x);
        real h, t;
        h = x1 - x0;
        t = (x - x0) / h;
        return (2.0 * t ** 3 - 3.0 * t ** 2 + 1.0) * y0 + (t ** 3 - 2.0 * t ** 2 + t) * h * m0
             + (-2.0 * t ** 3 + 3.0 * t ** 2) * y1 + (t ** 3 - t ** 2) * h * m1;
    endfunction

    // Gain at an input power
    // Below the table the first row holds (small signal). Above it the output power holds at the
    // last row's, so the gain falls dB for dB.
    function automatic real gain_at(input int which, input real power);
        int last, k;
        last = rows[which] - 1;
        if (power <= pin_dbm[which][0])
            return gain_db[which][0];
        if (power >= pin_dbm[which][last])
            return gain_db[which][last] - (power - pin_dbm[which][last]);
        for (k = 0; pin_dbm[which][k + 1] < power; k++);
        return hermite(pin_dbm[which][k], pin_dbm[which][k + 1], gain_db[which][k], gain_db[which][k + 1],
                       gain_slope[which][k], gain_slope[which][k + 1], power);
    endfunction

    // Phase at an input power, held at the end rows beyond the table
    function automatic real phase_at(input int which, input real power);
        int last, k;
        last = rows[which] - 1;
        if (power <= pin_dbm[which][0])
            return phase_deg[which][0];
        if (power >= pin_dbm[which][last])
            return phase_deg[which][last];
        for (k = 0; pin_dbm[which][k + 1] < power; k++);
        return hermite(pin_dbm[which][k], pin_dbm[which][k + 1], phase_deg[which][k], phase_deg[which][k + 1],
                       phase_slope[which][k], phase_slope[which][k + 1], power);
    endfunction

    // Mode decode
    // A mode counts only when its whole set of arms and enables is up and the other set is down.
    assign mode = (SPDT_HP && S2_ON && EN_HP && EN_REF && !SPDT_LP && !S1_ON && !EN_LP) ? HP :
                  (SPDT_LP && S1_ON && EN_LP && EN_REF && !SPDT_HP && !S2_ON && !EN_HP) ? LP : OFF;

    // b = a * 10^(G(P)/20) * exp(j * Phi(P)), P = 10 log10 |a|^2
    always @* begin
        real power, gain, phase, scale;
        if (!loaded || (in_re == 0.0 && in_im == 0.0)) begin
            out_re = 0.0;
            out_im = 0.0;
        end else begin
            power = 10.0 * $log10(in_re * in_re + in_im * in_im);
            gain = gain_at(mode, power);
            phase = phase_at(mode, power);
            scale = 10.0 ** (gain / 20.0);
            out_re = scale * (in_re * $cos(phase * DEGREE) - in_im * $sin(phase * DEGREE));
            out_im = scale * (in_re * $sin(phase * DEGREE) + in_im * $cos(phase * DEGREE));
        end
    end

endmodule
