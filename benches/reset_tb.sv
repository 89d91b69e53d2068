// Reset test of pa_ctrl: no output bit may be X or Z once RST_N has been asserted
`timescale 1ns / 1ps

module reset_tb;

    localparam realtime PERIOD = 50.0;
    localparam int RESET_CLOCKS = 6, RANDOM_CLOCKS = 600;

    logic       CLK = 1'b0, RST_N, TEST = 1'b0, CMP = 1'b0;
    logic [1:0] MODE = 2'b00;
    logic       SPDT_HP, SPDT_LP, S1_ON, S2_ON, EN_REF, EN_HP, EN_LP, DET_EN, DONE;
    logic [2:0] PASS;

    pa_ctrl dut (.*);

    // Output bits
    wire [11:0] outputs = {SPDT_HP, SPDT_LP, S1_ON, S2_ON, EN_REF, EN_HP, EN_LP, DET_EN, PASS, DONE};
    string names [12] = '{"DONE", "PASS[0]", "PASS[1]", "PASS[2]", "DET_EN", "EN_LP", "EN_HP",
                          "EN_REF", "S2_ON", "S1_ON", "SPDT_LP", "SPDT_HP"};

    logic [11:0] ever_unknown = '0;
    bit          armed = 1'b0;
    int          samples = 0;

    function automatic void note(input string where);
        if (!armed)
            return;
        for (int i = 0; i < 12; i++)
            if ($isunknown(outputs[i]) && !ever_unknown[i]) begin
                ever_unknown[i] = 1'b1;
                $display("reset_tb: %s is %b at %0.1f ns, %s", names[i], outputs[i], $realtime, where);
            end
    endfunction

    // Any change at all, and a settled sample after every clock edge
    always @(outputs) note("on a change");

    always @(CLK) begin
        #1;
        samples++;
        note(CLK ? "after a rising edge" : "after a falling edge");
    end

    // Stimulus
    int seed = 20240, first_seed;
    bit [3:0] codes_seen = '0;
    int tests_started = 0, tests_done = 0, clocks_run = 0;

    always @(posedge DONE) tests_done++;

    task automatic run_clocks(input int clocks);
        repeat (clocks) begin
            @(posedge CLK);
            #(PERIOD / 4) CMP = $random(seed);
            clocks_run++;
        end
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));
        first_seed = seed;

        // RST_N falls from X in the NBA region, so the registers see the edge whatever the
        // order in which the processes start.
        RST_N <= 1'b0;
        #5;
        armed = 1'b1;
        note("in reset before any clock edge");

        // Reset with the clock running
        fork
            forever #(PERIOD / 2) CLK = !CLK;
        join_none
        repeat (RESET_CLOCKS) @(posedge CLK);
        #(PERIOD / 4) RST_N = 1'b1;

        // Seeded MODE, TEST and CMP, each MODE held 1 to 40 clocks
        while (clocks_run < RANDOM_CLOCKS) begin
            MODE = $random(seed);
            codes_seen[MODE] = 1'b1;
            if (TEST) begin
                TEST = 1'b0;
            end else if ($random(seed) % 4 == 0) begin
                TEST = 1'b1;
                tests_started++;
            end
            run_clocks(1 + {$random(seed)} % 40);
        end

        $display("reset_tb: seed %0d, %0d clocks, %0d samples, MODE codes %b, %0d tests started, %0d done",
                 first_seed, clocks_run, samples, codes_seen, tests_started, tests_done);
        if (codes_seen != 4'b1111 || tests_done == 0)
            $fatal(1, "reset_tb: the stimulus missed a MODE code or finished no self-test");
        $display("unknown_outputs = %0d", $countones(ever_unknown));
        $finish;
    end

    initial begin
        #1ms;
        $fatal(1, "reset_tb: time-out");
    end

endmodule
