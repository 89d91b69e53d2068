// Self-checking bench of pa_ctrl. A stand-in part answers on CMP with a delay after its arms
// change, so a dwell that is too short shows in PASS.
`timescale 1ns / 1ps

module pa_ctrl_tb;

    localparam realtime PERIOD = 50.0;
    localparam logic [1:0] OFF = 2'b00, LP = 2'b01, HP = 2'b10;

    logic       CLK = 1'b0, RST_N = 1'b0, TEST = 1'b0;
    logic [1:0] MODE = OFF;
    logic       SPDT_HP, SPDT_LP, S1_ON, S2_ON, EN_REF, EN_HP, EN_LP, DET_EN, DONE;
    logic [2:0] PASS;
    logic       CMP;

    pa_ctrl dut (.*);

    always #(PERIOD / 2) CLK = !CLK;

    int failures = 0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL at %0t ns: %s", $realtime, what);
        end
    endtask

    // Stand-in part
    // Its detector follows the arms after a delay; each fault switches one answer.
    realtime answer_delay = 15 * PERIOD;
    bit      lp_works = 1'b1, hp_works = 1'b1, off_leaks = 1'b0, stuck_low = 1'b0, stuck_high = 1'b0;
    logic    detected = 1'b0;

    always @(SPDT_LP, SPDT_HP, lp_works, hp_works, off_leaks)
        detected <= #(answer_delay) (SPDT_LP && lp_works) || (SPDT_HP && hp_works) || off_leaks;

    assign CMP = stuck_high || (!stuck_low && detected);

    // Break-before-make and enable monitors
    realtime last_fall = -1.0e9, lp_rise, hp_fall, ref_rise;
    bit      ref_must_hold = 1'b0;
    wire     lp_on = SPDT_LP || S1_ON || EN_LP;
    wire     hp_on = SPDT_HP || S2_ON || EN_HP;

    always @(negedge SPDT_LP or negedge S1_ON or negedge EN_LP or negedge SPDT_HP or negedge S2_ON
             or negedge EN_HP)
        last_fall = $realtime;

    always @(posedge lp_on or posedge hp_on) begin
        check(!(lp_on && hp_on), "LP and HP arms high together");
        check($realtime - last_fall >= 8 * PERIOD - 0.01,
              $sformatf("arms rose %0.0f ns after others fell", $realtime - last_fall));
    end

    always @(negedge CLK) begin
        check(!(S1_ON && S2_ON), "S1_ON and S2_ON high together");
        check(SPDT_LP == S1_ON && S1_ON == EN_LP, "LP arms disagree");
        check(SPDT_HP == S2_ON && S2_ON == EN_HP, "HP arms disagree");
        check(EN_REF || !(lp_on || hp_on || DET_EN), "arm or detector on without EN_REF");
    end

    always @(negedge EN_REF)
        check(!ref_must_hold, "EN_REF fell during a mode change or a test");

    always @(posedge SPDT_LP) lp_rise = $realtime;
    always @(negedge SPDT_HP) hp_fall = $realtime;
    always @(posedge EN_REF) ref_rise = $realtime;

    // Stimulus tasks
    // Inputs move a quarter period after a rising edge, away from the sampling edge.
    task automatic clocks(input int n);
        repeat (n) @(posedge CLK);
        #(PERIOD / 4);
    endtask

    task automatic expect_outputs(input logic [1:0] state, input bit ref_on, input string what);
        check({SPDT_LP, S1_ON, EN_LP} == {3{state == LP}}, {what, ": LP arms"});
        check({SPDT_HP, S2_ON, EN_HP} == {3{state == HP}}, {what, ": HP arms"});
        check(EN_REF == ref_on, {what, ": EN_REF"});
    endtask

    task automatic set_mode(input logic [1:0] code, input logic [1:0] state, input string what);
        MODE = code;
        clocks(20);
        expect_outputs(state, state != OFF, what);
        check(!DET_EN, {what, ": DET_EN"});
    endtask

    task automatic run_test(output int clocks_to_done);
        TEST = 1'b1;
        clocks(3);
        check(DET_EN && EN_REF, "DET_EN and EN_REF at test start");
        check(!DONE && PASS == 3'b000, "DONE and PASS cleared at test start");
        clocks_to_done = 3;
        while (!DONE && clocks_to_done < 200) begin
            check(DET_EN, "DET_EN during test");
            clocks(1);
            clocks_to_done++;
        end
        check(DONE, "DONE rose");
        TEST = 1'b0;
    endtask

    task automatic self_test(input logic [2:0] expected, input string what);
        int n;
        run_test(n);
        check(PASS == expected, $sformatf("%s: PASS %b, expected %b", what, PASS, expected));
        clocks(12);
        check(DONE && PASS == expected, {what, ": DONE and PASS hold after TEST falls"});
    endtask

    function automatic bit near(input realtime span, input int low, input int high);
        return span >= low * PERIOD - 0.01 && span <= high * PERIOD + 0.01;
    endfunction

    initial begin
        int n;

        // Reset
        #(PERIOD * 2.3);
        expect_outputs(OFF, 1'b0, "in reset");
        check(PASS == 3'b000 && !DONE && !DET_EN, "PASS, DONE and DET_EN in reset");
        RST_N = 1'b1;
        clocks(10);
        expect_outputs(OFF, 1'b0, "after reset");
        check(PASS == 3'b000 && !DONE && !DET_EN, "PASS, DONE and DET_EN after reset");

        // Modes
        set_mode(LP, LP, "MODE 01");
        ref_must_hold = 1'b1;
        set_mode(HP, HP, "MODE 10");
        set_mode(LP, LP, "MODE 01 from 10");
        ref_must_hold = 1'b0;
        set_mode(2'b11, OFF, "MODE 11");
        set_mode(HP, HP, "MODE 10 from 11");
        set_mode(OFF, OFF, "MODE 00");

        // LP to HP with the MODE bits sampled on different edges
        set_mode(LP, LP, "MODE 01 before skew");
        ref_must_hold = 1'b1;
        @(posedge CLK);
        #(PERIOD - 5) MODE[1] = 1'b1;
        #10 MODE[0] = 1'b0;
        clocks(20);
        expect_outputs(HP, 1'b1, "MODE 10 after skew");
        ref_must_hold = 1'b0;

        // A mode change undone inside the break
        MODE = LP;
        clocks(4);
        MODE = HP;
        clocks(20);
        expect_outputs(HP, 1'b1, "MODE 10 after a change undone in the break");

        // Self-test from HP: no reference wait
        ref_must_hold = 1'b1;
        self_test(3'b111, "good part from HP");
        check(near(lp_rise - hp_fall, 32, 34),
              $sformatf("from HP, LP arms rose %0.0f ns after HP fell", lp_rise - hp_fall));
        expect_outputs(HP, 1'b1, "back in HP");
        check(!DET_EN, "DET_EN after test");
        ref_must_hold = 1'b0;

        // Self-test from OFF: the reference settles 40 clocks first
        set_mode(OFF, OFF, "MODE 00 before test");
        self_test(3'b111, "good part from OFF");
        check(lp_rise - ref_rise >= (40 + 16 + 8) * PERIOD - 0.01 && lp_rise - ref_rise <= 70 * PERIOD,
              $sformatf("from OFF, LP arms rose %0.0f ns after EN_REF", lp_rise - ref_rise));
        clocks(12);
        expect_outputs(OFF, 1'b0, "back in OFF");

        // Self-test from LP ends in HP and returns to LP
        set_mode(LP, LP, "MODE 01 before test");
        ref_must_hold = 1'b1;
        self_test(3'b111, "good part from LP");
        clocks(12);
        expect_outputs(LP, 1'b1, "back in LP");
        ref_must_hold = 1'b0;

        // Single failures
        set_mode(HP, HP, "MODE 10 for faults");
        stuck_low = 1'b1;
        self_test(3'b001, "CMP stuck low");
        stuck_low = 1'b0;
        stuck_high = 1'b1;
        self_test(3'b110, "CMP stuck high");
        stuck_high = 1'b0;
        lp_works = 1'b0;
        self_test(3'b101, "LP dead");
        lp_works = 1'b1;
        hp_works = 1'b0;
        self_test(3'b011, "HP dead");
        hp_works = 1'b1;
        clocks(20);
        off_leaks = 1'b1;
        self_test(3'b110, "detector high in OFF");
        off_leaks = 1'b0;

        // Dwell length: a part slower than 16 clocks fails LP and HP
        clocks(20);
        answer_delay = 17 * PERIOD;
        self_test(3'b001, "part answering after 17 clocks");
        answer_delay = 15 * PERIOD;
        clocks(20);

        // A short TEST pulse runs the whole test
        TEST = 1'b1;
        clocks(3);
        TEST = 1'b0;
        n = 0;
        while (!DONE && n < 200) begin
            clocks(1);
            n++;
        end
        check(DONE && PASS == 3'b111, "short TEST pulse runs the whole test");
        expect_outputs(HP, 1'b1, "back in HP after short pulse");

        // Asynchronous reset between clock edges
        @(posedge CLK);
        #(PERIOD / 8) RST_N = 1'b0;
        #1;
        expect_outputs(OFF, 1'b0, "asynchronous reset");
        check(PASS == 3'b000 && !DONE && !DET_EN, "PASS, DONE and DET_EN at asynchronous reset");

        $display("failures = %0d", failures);
        if (failures == 0)
            $display("BENCH PASS");
        else
            $fatal(1, "BENCH FAIL");
        $finish;
    end

    initial begin
        #1ms;
        $fatal(1, "BENCH FAIL: time-out");
    end

endmodule
