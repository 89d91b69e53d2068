// Mode decode and self-test sequencer of the caystack PA. MODE selects OFF, LP or HP, and every
// change drops the arms in use, keeps all arms low for an 8-clock break and only then raises the
// new ones, while EN_REF stays up through the break unless the chip goes to a true OFF. A rising
// TEST steps through OFF, LP and HP with the same breaks, samples CMP at the end of a 16-clock
// dwell in each and reports the three decisions on PASS, then DONE, before going back to MODE.
// 100 ps precision: the ngspice co-simulation shim reports a time reversal whenever a rejected
// analog step lands more than one precision tick behind the logic, which 1 ps makes routine.
`timescale 1ns / 100ps

module pa_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [1:0] MODE,
    input  logic       TEST,
    input  logic       CMP,
    output logic       SPDT_HP,
    output logic       SPDT_LP,
    output logic       S1_ON,
    output logic       S2_ON,
    output logic       EN_REF,
    output logic       EN_HP,
    output logic       EN_LP,
    output logic       DET_EN,
    output logic [2:0] PASS,
    output logic       DONE
);

    localparam logic [1:0] OFF = 2'b00, LP = 2'b01, HP = 2'b10;
    localparam logic [4:0] BREAK_CLOCKS = 5'd8, DWELL_CLOCKS = 5'd16;
    localparam logic [5:0] SETTLE_CLOCKS = 6'd40;

    logic [1:0] mode_meta, mode_sync, mode_last, mode;
    logic       test_meta, test_sync, test_last, start;
    logic [1:0] state, step, wanted;
    logic [4:0] count;
    logic [5:0] ref_age;
    logic       ref_ready, breaking, testing;

    // Every flop but the first synchroniser stage keeps its reset value on the first clock after
    // RST_N rises, so the release needs no synchroniser of its own.

    // Input synchronisers
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            {mode_meta, mode_sync, mode_last, mode} <= '0;
            {test_meta, test_sync, test_last} <= '0;
        end else begin
            mode_meta <= MODE;
            mode_sync <= mode_meta;
            mode_last <= mode_sync;
            test_meta <= TEST;
            test_sync <= test_meta;
            test_last <= test_sync;

            // The two MODE bits may leave the synchroniser one clock apart. A code is taken only
            // when two samples agree, so LP to HP never passes through OFF and EN_REF holds.
            if (mode_sync == mode_last)
                mode <= (mode_sync == LP || mode_sync == HP) ? mode_sync : OFF;
        end

    assign start = test_sync && !test_last;
    assign wanted = testing ? step : mode;
    assign ref_ready = ref_age == SETTLE_CLOCKS;

    // Reference enable and its age
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            EN_REF <= 1'b0;
            ref_age <= '0;
        end else begin
            EN_REF <= mode != OFF || testing || start;
            if (!EN_REF)
                ref_age <= '0;
            else if (!ref_ready)
                ref_age <= ref_age + 1'b1;
        end

    // Break-before-make and self-test.
    // TEST is a request: its rising edge starts a test, which then runs to the end whatever TEST
    // does. PASS and DONE hold until the next rising TEST clears them.
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            state <= OFF;
            step <= OFF;
            count <= '0;
            breaking <= 1'b0;
            testing <= 1'b0;
            PASS <= '0;
            DONE <= 1'b0;
        end else if (start) begin
            testing <= 1'b1;
            step <= OFF;
            PASS <= '0;
            DONE <= 1'b0;
            state <= OFF;
            breaking <= 1'b1;
            count <= BREAK_CLOCKS - 1'b1;
        end else if (breaking) begin
            // A test that raised EN_REF itself holds the break until the reference has settled
            if (count != 0)
                count <= count - 1'b1;
            else if (ref_ready || !testing) begin
                breaking <= 1'b0;
                state <= wanted;
                count <= DWELL_CLOCKS - 1'b1;
            end
        end else if (state != wanted) begin
            state <= OFF;
            breaking <= 1'b1;
            count <= BREAK_CLOCKS - 1'b1;
        end else if (testing) begin
            if (count != 0)
                count <= count - 1'b1;
            else begin
                // CMP comes from a comparator latched on this CLK, so it needs no synchroniser
                PASS[step] <= (step == OFF) ? !CMP : CMP;
                if (step == HP) begin
                    testing <= 1'b0;
                    DONE <= 1'b1;
                end else
                    step <= (step == OFF) ? LP : HP;
            end
        end

    // Outputs
    assign {SPDT_LP, S1_ON, EN_LP} = {3{state == LP}};
    assign {SPDT_HP, S2_ON, EN_HP} = {3{state == HP}};
    assign DET_EN = testing;

endmodule
