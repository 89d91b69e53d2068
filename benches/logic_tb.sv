// Self-checking logic bench of pa_ctrl driving pa_model, with a behavioural detector and comparator
`timescale 1ns / 100ps

module logic_tb;

    localparam realtime PERIOD = 50.0;
    localparam logic [1:0] OFF = 2'b00, LP = 2'b01, HP = 2'b10, SPARE = 2'b11;
    localparam int BREAK_CLOCKS = 8, DWELL_CLOCKS = 16, SETTLE_CLOCKS = 40;
    localparam real THRESHOLD_DBM = -6.0, TEST_DBM = -8.0, IDLE_DBM = -20.0, INPUT_ANGLE_DEG = 40.0;
    localparam real GAIN_TOLERANCE_DB = 1e-3, PHASE_TOLERANCE_DEG = 1e-3;
    localparam real DEGREE = 3.14159265358979 / 180.0;

    logic       CLK = 1'b0, RST_N, TEST = 1'b0, CMP = 1'b0;
    logic [1:0] MODE = OFF;
    logic       SPDT_HP, SPDT_LP, S1_ON, S2_ON, EN_REF, EN_HP, EN_LP, DET_EN, DONE;
    logic [2:0] PASS;
    real        in_re = 0.0, in_im = 0.0, out_re, out_im;
    logic [1:0] model_mode;

    // Faults of the part: a dead path is a bias leg that never turns on
    bit lp_dead = 1'b0, hp_dead = 1'b0, off_leaks = 1'b0, cmp_low = 1'b0, cmp_high = 1'b0;

    pa_ctrl control (.*);

    pa_model part (.SPDT_HP, .SPDT_LP, .S1_ON, .S2_ON, .EN_REF, .EN_HP(EN_HP && !hp_dead),
                   .EN_LP(EN_LP && !lp_dead), .in_re, .in_im, .out_re, .out_im, .mode(model_mode));

    always #(PERIOD / 2) CLK = !CLK;

    // Check counts
    int failures = 0, checks = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // Stand-in curves, the same Rapp formula as the tables
    real gain_small_db[3], psat_dbm[3], smoothness[3], phase_small_deg[3], am_pm_deg[3];
    real off_gain_db, off_phase_deg, table_top_dbm;

    // Every plusarg must be given, so a mistyped name stops the run
    function automatic real need_real(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "logic_tb: +%s is missing", name);
        return value;
    endfunction

    task automatic read_curve(input logic [1:0] mode, input string prefix);
        gain_small_db[mode] = need_real({prefix, "_gain_db"});
        psat_dbm[mode] = need_real({prefix, "_psat_dbm"});
        smoothness[mode] = need_real({prefix, "_smoothness"});
        phase_small_deg[mode] = need_real({prefix, "_phase_deg"});
        am_pm_deg[mode] = need_real({prefix, "_am_pm_deg"});
    endtask

    function automatic real compression(input logic [1:0] mode, input real pin_dbm);
        return 10.0 ** ((pin_dbm + gain_small_db[mode] - psat_dbm[mode]) / 10.0);
    endfunction

    function automatic real expected_gain_db(input logic [1:0] mode, input real pin_dbm);
        if (mode != LP && mode != HP)
            return off_gain_db;
        return gain_small_db[mode] - 10.0 / smoothness[mode]
               * $log10(1.0 + compression(mode, pin_dbm) ** smoothness[mode]);
    endfunction

    function automatic real expected_phase_deg(input logic [1:0] mode, input real pin_dbm);
        real u;
        if (mode != LP && mode != HP)
            return off_phase_deg;
        u = compression(mode, pin_dbm);
        return phase_small_deg[mode] + am_pm_deg[mode] * u / (1.0 + u);
    endfunction

    function automatic real dbm(input real re, input real im);
        return (re == 0.0 && im == 0.0) ? -300.0 : 10.0 * $log10(re * re + im * im);
    endfunction

    function automatic real wrapped(input real degrees);
        real angle;
        angle = degrees;
        while (angle > 180.0) angle -= 360.0;
        while (angle <= -180.0) angle += 360.0;
        return angle;
    endfunction

    // Detector and latched comparator
    // RFOUT reaches the comparator a settling time after it changes, within the 400 ns that an arm
    // or a bias leg may take. The half clock keeps every detector step off the sampling edges.
    // A leaking OFF keeps the LP path on, so RFOUT then carries the LP gain.
    real     rfout_dbm = -300.0, detected_dbm = -300.0;
    realtime detector_settling = 7.5 * PERIOD;

    always @* begin
        real pin;
        pin = dbm(in_re, in_im);
        if (off_leaks && model_mode == OFF && pin > -300.0)
            rfout_dbm = pin + expected_gain_db(LP, pin);
        else
            rfout_dbm = dbm(out_re, out_im);
    end

    always @(rfout_dbm)
        detected_dbm <= #(detector_settling) rfout_dbm;

    always @(posedge CLK)
        CMP <= cmp_high || (!cmp_low && DET_EN && detected_dbm > THRESHOLD_DBM);

    // Edge times
    realtime lp_fall = -1.0e9, hp_fall = -1.0e9, lp_rise = -1.0e9, hp_rise = -1.0e9;
    realtime ref_rise = -1.0e9, done_rise = -1.0e9, test_rise = -1.0e9;
    realtime off_pass_rise = -1.0e9, lp_pass_rise = -1.0e9, hp_pass_rise = -1.0e9;
    int      hp_rises = 0;
    wire     lp_any = SPDT_LP || S1_ON || EN_LP;
    wire     hp_any = SPDT_HP || S2_ON || EN_HP;

    always @(negedge SPDT_LP or negedge S1_ON or negedge EN_LP) lp_fall = $realtime;
    always @(negedge SPDT_HP or negedge S2_ON or negedge EN_HP) hp_fall = $realtime;
    always @(posedge SPDT_LP) lp_rise = $realtime;
    always @(posedge SPDT_HP) begin hp_rise = $realtime; hp_rises++; end
    always @(posedge EN_REF) ref_rise = $realtime;
    always @(posedge PASS[0]) off_pass_rise = $realtime;
    always @(posedge PASS[1]) lp_pass_rise = $realtime;
    always @(posedge PASS[2]) hp_pass_rise = $realtime;

    // Test in progress, from TEST rising to DONE, as the tester sees it
    bit test_active = 1'b0;

    always @(posedge DONE) begin
        done_rise = $realtime;
        test_active = 1'b0;
    end

    always @(negedge RST_N) test_active = 1'b0;

    // Break-before-make
    // Each rise is judged one precision step later, once a fall at the same instant has been seen.
    always @(posedge SPDT_HP or posedge S2_ON or posedge EN_HP) begin : hp_make
        realtime rise;
        rise = $realtime;
        #0.1;
        check(!lp_any, "an HP arm rose while an LP arm was high");
        check(rise - lp_fall >= BREAK_CLOCKS * PERIOD - 0.01,
              $sformatf("an HP arm rose %0.1f ns after an LP arm fell", rise - lp_fall));
    end

    always @(posedge SPDT_LP or posedge S1_ON or posedge EN_LP) begin : lp_make
        realtime rise;
        rise = $realtime;
        #0.1;
        check(!hp_any, "an LP arm rose while an HP arm was high");
        check(rise - hp_fall >= BREAK_CLOCKS * PERIOD - 0.01,
              $sformatf("an LP arm rose %0.1f ns after an HP arm fell", rise - hp_fall));
    end

    always @(S1_ON or S2_ON) begin : shunt_series
        #0.1;
        check(!(S1_ON && S2_ON), "S1_ON and S2_ON high together");
    end

    // Decoded mode
    // It is never unknown or 11, and LP and HP follow each other only across a whole break.
    realtime lp_left = -1.0e9, hp_left = -1.0e9;
    logic [1:0] last_model_mode = OFF;

    always @(model_mode)
        if (!$isunknown(RST_N)) begin
            check(model_mode == OFF || model_mode == LP || model_mode == HP,
                  $sformatf("the model decodes mode %b", model_mode));
            if (last_model_mode == LP) lp_left = $realtime;
            if (last_model_mode == HP) hp_left = $realtime;
            if (model_mode == HP)
                check($realtime - lp_left >= BREAK_CLOCKS * PERIOD - 0.01,
                      $sformatf("the model went from LP to HP in %0.1f ns", $realtime - lp_left));
            if (model_mode == LP)
                check($realtime - hp_left >= BREAK_CLOCKS * PERIOD - 0.01,
                      $sformatf("the model went from HP to LP in %0.1f ns", $realtime - hp_left));
            last_model_mode = model_mode;
        end

    // State that the arms put the part in, with a dead path's bias leg left off
    function automatic logic [1:0] arms_state();
        if ({SPDT_LP, S1_ON, EN_LP} == 3'b111 && !hp_any && EN_REF)
            return lp_dead ? OFF : LP;
        if ({SPDT_HP, S2_ON, EN_HP} == 3'b111 && !lp_any && EN_REF)
            return hp_dead ? OFF : HP;
        return OFF;
    endfunction

    // Clocked monitors, half a period from the edges
    // EN_REF must be up when MODE has been LP or HP for six clocks (the synchroniser and the
    // decode), and down when MODE has been OFF for six clocks with no test.
    logic [1:0] mode_seen = OFF;
    int         on_clocks = 0, idle_clocks = 0;

    always @(negedge CLK) begin
        mode_seen = MODE;
        on_clocks = (RST_N && (MODE == LP || MODE == HP)) ? on_clocks + 1 : 0;
        idle_clocks = (RST_N && MODE != LP && MODE != HP && !test_active) ? idle_clocks + 1 : 0;
        check(!(S1_ON && S2_ON), "S1_ON and S2_ON high together on a clock");
        check(SPDT_LP == S1_ON && S1_ON == EN_LP, "LP arms and enable disagree");
        check(SPDT_HP == S2_ON && S2_ON == EN_HP, "HP arms and enable disagree");
        check(EN_REF || !(lp_any || hp_any || DET_EN), "an arm, a bias leg or the detector on without EN_REF");
        check(!DET_EN || test_active, "DET_EN high with no test");
        check(model_mode == arms_state(), $sformatf("the model decodes %b for arms in state %b", model_mode, arms_state()));
        if (on_clocks >= 6)
            check(EN_REF, "EN_REF low with MODE at LP or HP");
        if (idle_clocks >= 6)
            check(!EN_REF, "EN_REF high in OFF with no test");
    end

    always @(negedge EN_REF)
        if (RST_N)
            check(mode_seen != LP && mode_seen != HP && !test_active,
                  $sformatf("EN_REF fell with MODE %b%s", mode_seen, test_active ? " during a test" : ""));

    // Stimulus
    // Inputs move a quarter period after a rising edge, away from the sampling edge.
    task automatic clocks(input int n);
        repeat (n) @(posedge CLK);
        #(PERIOD / 4);
    endtask

    // Constant envelope at a fixed angle, so that both quadratures carry the signal
    task automatic drive(input real level_dbm);
        real amplitude;
        amplitude = 10.0 ** (level_dbm / 20.0);
        in_re = amplitude * $cos(INPUT_ANGLE_DEG * DEGREE);
        in_im = amplitude * $sin(INPUT_ANGLE_DEG * DEGREE);
    endtask

    task automatic expect_envelope(input logic [1:0] state, input string what);
        real pin, pout, turn;
        pin = dbm(in_re, in_im);
        pout = dbm(out_re, out_im);
        turn = wrapped(($atan2(out_im, out_re) - $atan2(in_im, in_re)) / DEGREE - expected_phase_deg(state, pin));
        check($abs(pout - pin - expected_gain_db(state, pin)) <= GAIN_TOLERANCE_DB,
              $sformatf("%s: %0.2f dBm in, %0.4f dBm out, expected %0.4f", what, pin, pout, pin + expected_gain_db(state, pin)));
        check($abs(turn) <= PHASE_TOLERANCE_DEG,
              $sformatf("%s: %0.2f dBm in, phase off by %0.4f degrees", what, pin, turn));
    endtask

    task automatic expect_state(input logic [1:0] state, input string what);
        check({SPDT_LP, S1_ON, EN_LP} == {3{state == LP}}, {what, ": LP arms"});
        check({SPDT_HP, S2_ON, EN_HP} == {3{state == HP}}, {what, ": HP arms"});
        check(EN_REF == (state != OFF), {what, ": EN_REF"});
        check(!DET_EN, {what, ": DET_EN"});
        check(model_mode == state, $sformatf("%s: the model decodes %b", what, model_mode));
        expect_envelope(state, what);
    endtask

    // Longest time from a MODE change to the new mode's arms, over every change into LP or HP
    realtime mode_change_worst = 0.0;

    // One MODE change; between LP and HP the break must be exactly the specified eight clocks
    task automatic set_mode(input logic [1:0] code, input logic [1:0] state, input string what);
        logic [1:0] previous;
        realtime    changed;
        previous = model_mode;
        changed = $realtime;
        MODE = code;
        clocks(20);
        expect_state(state, what);
        if (previous == LP && state == HP)
            check(hp_rise - lp_fall >= BREAK_CLOCKS * PERIOD - 0.01 && hp_rise - lp_fall <= (BREAK_CLOCKS + 1) * PERIOD,
                  $sformatf("%s: break of %0.1f ns", what, hp_rise - lp_fall));
        if (previous == HP && state == LP)
            check(lp_rise - hp_fall >= BREAK_CLOCKS * PERIOD - 0.01 && lp_rise - hp_fall <= (BREAK_CLOCKS + 1) * PERIOD,
                  $sformatf("%s: break of %0.1f ns", what, lp_rise - hp_fall));
        if (state == LP && previous != LP) begin
            check(lp_rise > changed && lp_rise - changed <= 16 * PERIOD,
                  $sformatf("%s: LP arms rose %0.1f ns after MODE", what, lp_rise - changed));
            if (lp_rise - changed > mode_change_worst)
                mode_change_worst = lp_rise - changed;
        end
        if (state == HP && previous != HP) begin
            check(hp_rise > changed && hp_rise - changed <= 16 * PERIOD,
                  $sformatf("%s: HP arms rose %0.1f ns after MODE", what, hp_rise - changed));
            if (hp_rise - changed > mode_change_worst)
                mode_change_worst = hp_rise - changed;
        end
    endtask

    // Power sweep at 900 MHz in one state, 1 dB a clock
    task automatic sweep(input logic [1:0] code, input logic [1:0] state, input real top_dbm, input string what);
        if (top_dbm >= table_top_dbm)
            $fatal(1, "logic_tb: the %0s sweep ends at %0.2f dBm, above the tables", what, top_dbm);
        drive(-40.0);
        set_mode(code, state, what);
        for (int level = -40; level <= top_dbm; level++) begin
            drive(level);
            clocks(1);
            check(model_mode == state, $sformatf("%s: the model decodes %b at %0d dBm", what, model_mode, level));
            expect_envelope(state, what);
        end
    endtask

    function automatic bit clocks_between(input realtime span, input int low, input int high);
        return span >= low * PERIOD - 0.01 && span <= high * PERIOD + 0.01;
    endfunction

    task automatic wait_done(input string what);
        int n;
        n = 0;
        while (done_rise < test_rise && n < 300) begin
            clocks(1);
            n++;
        end
        check(DONE && done_rise > test_rise, {what, ": DONE rose"});
    endtask

    task automatic raise_test();
        TEST = 1'b1;
        test_active = 1'b1;
        test_rise = $realtime;
    endtask

    // One test from TEST rising to DONE; TEST falls after DONE
    task automatic run_test(input logic [2:0] expected, input string what);
        int n;
        raise_test();
        clocks(3);
        check(DET_EN && EN_REF, {what, ": DET_EN and EN_REF at test start"});
        check(!DONE && PASS == 3'b000, {what, ": DONE and PASS cleared at test start"});
        n = 3;
        while (done_rise < test_rise && n < 300) begin
            check(DET_EN && EN_REF, {what, ": DET_EN and EN_REF during the test"});
            clocks(1);
            n++;
        end
        check(DONE && done_rise > test_rise, {what, ": DONE rose"});
        check(PASS == expected, $sformatf("%s: PASS %b, expected %b", what, PASS, expected));
        if (expected[0])
            expect_reference_wait(what);
        if (expected[1])
            check(clocks_between(lp_pass_rise - lp_rise, DWELL_CLOCKS, DWELL_CLOCKS),
                  $sformatf("%s: LP sampled %0.1f ns into its dwell", what, lp_pass_rise - lp_rise));
        if (expected[2])
            check(clocks_between(hp_pass_rise - hp_rise, DWELL_CLOCKS, DWELL_CLOCKS),
                  $sformatf("%s: HP sampled %0.1f ns into its dwell", what, hp_pass_rise - hp_rise));
        TEST = 1'b0;
        clocks(12);
        check(DONE && PASS == expected, {what, ": DONE and PASS hold after the test"});
        check(!DET_EN, {what, ": DET_EN after the test"});
    endtask

    // OFF is sampled a break and a dwell after TEST, but never before the reference has had its
    // 40 clocks and the OFF dwell. A test that finds EN_REF settled must not wait any longer.
    task automatic expect_reference_wait(input string what);
        realtime earliest, latest;
        earliest = ref_rise + (SETTLE_CLOCKS + DWELL_CLOCKS) * PERIOD;
        if (test_rise + (BREAK_CLOCKS + DWELL_CLOCKS) * PERIOD > earliest)
            earliest = test_rise + (BREAK_CLOCKS + DWELL_CLOCKS) * PERIOD;
        latest = earliest + 4 * PERIOD;
        check(off_pass_rise >= earliest - 0.01 && off_pass_rise <= latest,
              $sformatf("%s: OFF sampled %0.1f ns after TEST and %0.1f ns after EN_REF rose",
                        what, off_pass_rise - test_rise, off_pass_rise - ref_rise));
    endtask

    task automatic reset_outputs(input string what);
        check({SPDT_HP, SPDT_LP, S1_ON, S2_ON, EN_REF, EN_HP, EN_LP, DET_EN} == '0, {what, ": arms and enables"});
        check(PASS == 3'b000 && !DONE, {what, ": PASS and DONE"});
        check(model_mode == OFF, {what, ": model mode"});
    endtask

    realtime test_time_off, test_time_hp;

    initial begin
        int hp_rises_before;

        read_curve(LP, "lp");
        read_curve(HP, "hp");
        off_gain_db = need_real("off_gain_db");
        off_phase_deg = need_real("off_phase_deg");
        table_top_dbm = need_real("table_top_dbm");

        // Reset
        // RST_N falls from X in the NBA region, so the registers see the edge whatever the order
        // in which the processes start.
        RST_N <= 1'b0;
        drive(IDLE_DBM);
        #(PERIOD * 2.3);
        reset_outputs("in reset");
        RST_N = 1'b1;
        clocks(10);
        expect_state(OFF, "after reset");
        check(PASS == 3'b000 && !DONE, "PASS and DONE after reset");

        // Power sweeps, LP then HP, and the leakage in OFF and in code 11
        sweep(LP, LP, psat_dbm[LP] - gain_small_db[LP] + 6.0, "LP sweep");
        sweep(HP, HP, psat_dbm[HP] - gain_small_db[HP] + 6.0, "HP sweep");
        sweep(OFF, OFF, 0.0, "OFF sweep");
        sweep(SPARE, OFF, 0.0, "code 11 sweep");

        // Every change between OFF, LP and HP, and code 11 from and to each
        drive(IDLE_DBM);
        set_mode(OFF, OFF, "MODE 00");
        set_mode(LP, LP, "MODE 01 from 00");
        set_mode(HP, HP, "MODE 10 from 01");
        set_mode(OFF, OFF, "MODE 00 from 10");
        set_mode(HP, HP, "MODE 10 from 00");
        set_mode(LP, LP, "MODE 01 from 10");
        set_mode(OFF, OFF, "MODE 00 from 01");
        set_mode(SPARE, OFF, "MODE 11 from 00");
        set_mode(LP, LP, "MODE 01 from 11");
        set_mode(SPARE, OFF, "MODE 11 from 01");
        set_mode(HP, HP, "MODE 10 from 11");
        set_mode(SPARE, OFF, "MODE 11 from 10");
        set_mode(OFF, OFF, "MODE 00 from 11");

        // MODE bits moving on different edges, through 11 and through 00
        set_mode(LP, LP, "MODE 01 before skew");
        @(posedge CLK);
        #(PERIOD - 5) MODE[1] = 1'b1;
        #10 MODE[0] = 1'b0;
        clocks(20);
        expect_state(HP, "MODE 10 after a skew through 11");
        @(posedge CLK);
        #(PERIOD - 5) MODE[1] = 1'b0;
        #10 MODE[0] = 1'b1;
        clocks(20);
        expect_state(LP, "MODE 01 after a skew through 00");

        // MODE changes during a break
        hp_rises_before = hp_rises;
        MODE = HP;
        clocks(7);
        check(!lp_any && !hp_any, "LP to HP: arms low in the break");
        MODE = LP;
        clocks(24);
        expect_state(LP, "LP to HP undone in the break");
        check(hp_rises == hp_rises_before, "LP to HP undone in the break: HP arms never rose");
        MODE = HP;
        clocks(7);
        MODE = SPARE;
        clocks(24);
        expect_state(OFF, "LP to HP turned to 11 in the break");
        check(hp_rises == hp_rises_before, "LP to HP turned to 11 in the break: HP arms never rose");
        set_mode(HP, HP, "MODE 10 before a break");
        MODE = OFF;
        clocks(7);
        MODE = LP;
        clocks(24);
        expect_state(LP, "HP to OFF turned to LP in the break");

        // Self-tests from OFF, LP and HP at the tester's level
        drive(TEST_DBM);
        set_mode(HP, HP, "MODE 10 before a test");
        run_test(3'b111, "test from HP");
        test_time_hp = done_rise - test_rise;
        check(clocks_between(test_time_hp, 3 * (BREAK_CLOCKS + DWELL_CLOCKS), 3 * (BREAK_CLOCKS + DWELL_CLOCKS) + 8),
              $sformatf("test from HP took %0.1f ns", test_time_hp));
        clocks(8);
        expect_state(HP, "back in HP after a test");

        set_mode(OFF, OFF, "MODE 00 before a test");
        run_test(3'b111, "test from OFF");
        test_time_off = done_rise - test_rise;
        check(ref_rise > test_rise && lp_rise - ref_rise >= (SETTLE_CLOCKS + DWELL_CLOCKS + BREAK_CLOCKS) * PERIOD - 0.01
              && lp_rise - ref_rise <= (SETTLE_CLOCKS + DWELL_CLOCKS + BREAK_CLOCKS + 6) * PERIOD,
              $sformatf("test from OFF: LP arms rose %0.1f ns after EN_REF", lp_rise - ref_rise));
        check(clocks_between(test_time_off, SETTLE_CLOCKS + 2 * BREAK_CLOCKS + 3 * DWELL_CLOCKS,
                             SETTLE_CLOCKS + 2 * BREAK_CLOCKS + 3 * DWELL_CLOCKS + 12),
              $sformatf("test from OFF took %0.1f ns", test_time_off));
        clocks(8);
        expect_state(OFF, "back in OFF after a test");

        set_mode(LP, LP, "MODE 01 before a test");
        clocks(SETTLE_CLOCKS);
        run_test(3'b111, "test from LP");
        clocks(8);
        expect_state(LP, "back in LP after a test");

        // TEST during a break: LP to HP, OFF to LP and LP to OFF
        MODE = HP;
        clocks(7);
        check(!lp_any && !hp_any, "TEST in the LP to HP break: arms low");
        run_test(3'b111, "TEST in the LP to HP break");
        clocks(8);
        expect_state(HP, "back in HP after TEST in a break");

        set_mode(OFF, OFF, "MODE 00 before TEST in a break");
        MODE = LP;
        clocks(8);
        check(EN_REF && !lp_any, "TEST in the OFF to LP break: EN_REF up, arms low");
        run_test(3'b111, "TEST in the OFF to LP break");
        clocks(8);
        expect_state(LP, "back in LP after TEST in a break");

        MODE = OFF;
        clocks(6);
        check(!lp_any, "TEST in the LP to OFF break: arms low");
        run_test(3'b111, "TEST in the LP to OFF break");
        clocks(8);
        expect_state(OFF, "back in OFF after TEST in a break");

        // MODE changes while a test runs; the test finishes and the new MODE follows
        set_mode(LP, LP, "MODE 01 before a change in a test");
        raise_test();
        clocks(30);
        MODE = HP;
        wait_done("MODE 01 to 10 in a test");
        check(PASS == 3'b111, "MODE 01 to 10 in a test: PASS");
        TEST = 1'b0;
        clocks(12);
        expect_state(HP, "MODE 01 to 10 in a test");

        raise_test();
        clocks(30);
        MODE = OFF;
        wait_done("MODE 10 to 00 in a test");
        check(PASS == 3'b111, "MODE 10 to 00 in a test: PASS");
        TEST = 1'b0;
        clocks(12);
        expect_state(OFF, "MODE 10 to 00 in a test");

        // A short TEST pulse runs the whole test
        set_mode(HP, HP, "MODE 10 before a short TEST");
        raise_test();
        clocks(3);
        TEST = 1'b0;
        wait_done("short TEST pulse");
        clocks(12);
        check(PASS == 3'b111, "short TEST pulse: PASS");
        expect_state(HP, "back in HP after a short TEST");

        // Asynchronous reset in the LP dwell of a test, then a whole test
        raise_test();
        clocks(45);
        check(SPDT_LP && PASS == 3'b001, "reset: the test is in its LP dwell with OFF passed");
        @(posedge CLK);
        #(PERIOD / 8) RST_N = 1'b0;
        #1;
        reset_outputs("asynchronous reset in a test");
        TEST = 1'b0;
        clocks(4);
        reset_outputs("held in reset");
        RST_N = 1'b1;
        clocks(20);
        expect_state(HP, "HP after reset");
        run_test(3'b111, "test after reset");
        clocks(8);
        expect_state(HP, "back in HP after the test after reset");

        // Asynchronous reset in a break
        MODE = LP;
        clocks(7);
        @(posedge CLK);
        #(PERIOD / 2) RST_N = 1'b0;
        #1;
        reset_outputs("asynchronous reset in a break");
        clocks(3);
        RST_N = 1'b1;
        clocks(20);
        expect_state(LP, "LP after reset in a break");

        // Broken parts, each read in PASS
        set_mode(HP, HP, "MODE 10 for broken parts");
        lp_dead = 1'b1;
        run_test(3'b101, "LP path dead");
        lp_dead = 1'b0;
        hp_dead = 1'b1;
        run_test(3'b011, "HP path dead");
        hp_dead = 1'b0;
        off_leaks = 1'b1;
        run_test(3'b110, "OFF leaking");
        off_leaks = 1'b0;
        cmp_low = 1'b1;
        run_test(3'b001, "CMP stuck low");
        cmp_low = 1'b0;
        cmp_high = 1'b1;
        run_test(3'b110, "CMP stuck high");
        cmp_high = 1'b0;

        // A part that settles within the dwell passes, and one that settles after it fails LP and HP
        clocks(10);
        detector_settling = 14.5 * PERIOD;
        run_test(3'b111, "part settling in 14.5 clocks");
        detector_settling = 16.5 * PERIOD;
        run_test(3'b001, "part settling in 16.5 clocks");
        detector_settling = 7.5 * PERIOD;
        clocks(20);
        run_test(3'b111, "good part after the broken ones");

        $display("test_time_off_us = %0.3f", test_time_off / 1000.0);
        $display("test_time_hp_us = %0.3f", test_time_hp / 1000.0);
        $display("mode_change_us = %0.3f", mode_change_worst / 1000.0);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Time-out in simulated time
    initial begin
        #2ms;
        $fatal(1, "logic_tb: time-out at %0.1f ns", $realtime);
    end

endmodule
