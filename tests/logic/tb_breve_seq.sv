// Sequencer testbench
`timescale 1ns / 1ps

module tb_breve_seq;

    localparam int BIAS_EDGE = 2;
    localparam int RELEASE_EDGE = BIAS_EDGE + 16;
    localparam int VALID_EDGE = RELEASE_EDGE + 16;
    localparam int WORST_VALID_EDGE = 1 + 2 + 32;
    localparam realtime HALF_PERIOD = 5.0;
    localparam int WAKES = 8;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic h = 1'b0;
    logic l = 1'b0;
    logic bias_en;
    logic int_hold;
    logic [1:0] code;
    logic valid;

    bit clock_running = 1'b0;
    bit model_known = 1'b0;
    bit start_high = 1'b0;
    int seed = 1;
    int first_seed;
    int failures = 0;
    int checks = 0;
    int edges = 0;
    logic [1:0] model_code = 2'b00;
    int codes_checked = 0;

    breve_seq dut (
        .clk      (clk),
        .en       (en),
        .h        (h),
        .l        (l),
        .bias_en  (bias_en),
        .int_hold (int_hold),
        .code     (code),
        .valid    (valid)
    );

    // Clock
    always begin
        #HALF_PERIOD;
        if (clock_running) clk = !clk;
    end

    // Reference model
    function automatic logic [1:0] decide(logic high, logic low);
        if (high && low) return 2'b01;
        if (!high && !low) return 2'b11;
        return 2'b00;
    endfunction

    always @(posedge clk or negedge en) begin
        if (!en) edges = 0;
        else     edges = edges + 1;
    end

    always @(negedge clk) model_code = decide(h, l);

    function automatic bit expected_bias();
        return en && edges >= BIAS_EDGE;
    endfunction

    function automatic bit expected_hold();
        return !(en && edges >= RELEASE_EDGE);
    endfunction

    function automatic bit expected_valid();
        return en && edges >= VALID_EDGE;
    endfunction

    function automatic int random_range(int low, int high);
        int value;
        value = $random(seed);
        if (value < 0) value = -value;
        return low + value % (high - low + 1);
    endfunction

    // Failure reporting
    task automatic fail(string message);
        failures++;
        if (failures <= 20)
            $display("  FAIL t=%0t %s (en=%b bias_en=%b int_hold=%b valid=%b code=%b edges=%0d)",
                     $realtime, message, en, bias_en, int_hold, valid, code, edges);
    endtask

    task automatic check_model(string where);
        logic [1:0] expected_code;
        checks++;
        expected_code = expected_valid() ? model_code : 2'b00;
        if (bias_en !== expected_bias())  fail({where, ": bias_en"});
        if (int_hold !== expected_hold()) fail({where, ": int_hold"});
        if (valid !== expected_valid())   fail({where, ": valid"});
        if (code !== expected_code)       fail({where, ": code"});
        if (expected_valid()) codes_checked++;
    endtask

    task automatic check_powerdown(string where);
        checks++;
        if (bias_en !== 1'b0 || int_hold !== 1'b1 || valid !== 1'b0 || code !== 2'b00)
            fail({where, ": not in power-down state"});
    endtask

    // Model comparison after every clock edge
    always @(posedge clk or negedge clk) begin
        #1;
        if (model_known) check_model("edge");
    end

    // Invariants on a fine time grid
    // Sample off the 50 ps grid of the stimulus to avoid racing an EN change in the same step.
    initial begin
        #0.37;
        forever begin
            checks++;
            if (valid === 1'b1 && (int_hold !== 1'b0 || bias_en !== 1'b1))
                fail("valid over an unreleased integrator");
            if (valid !== 1'b1 && code !== 2'b00)
                fail("code not zero without valid");
            if (en === 1'b0 && (bias_en !== 1'b0 || int_hold !== 1'b1 || valid !== 1'b0))
                fail("en low but outputs active");
            #0.5;
        end
    end

    // Quantizer stimulus between clock edges
    always @(posedge clk or negedge clk) begin
        #(2.0 + random_range(0, 10) * 0.1);
        if (random_range(0, 15) == 0) {h, l} = 2'b10;
        else if (random_range(0, 1) == 0) {h, l} = {1'b0, random_range(0, 1) == 1};
        else {h, l} = 2'b11;
    end

    task automatic wait_clocks(int count);
        repeat (count) @(posedge clk);
    endtask

    // Raise and drop EN between edges
    task automatic raise_en();
        @(posedge clk);
        #(2.0 + random_range(0, 20) * 0.05);
        en = 1'b1;
    endtask

    task automatic drop_en(string where);
        #(2.0 + random_range(0, 20) * 0.05);
        en = 1'b0;
        #0.01;
        check_powerdown(where);
    endtask

    // Normal wake to VALID and beyond
    task automatic wake_full(int number);
        int bias_edge;
        int release_edge;
        int valid_edge;
        bias_edge = -1;
        release_edge = -1;
        valid_edge = -1;
        raise_en();
        repeat (VALID_EDGE + 40) begin
            @(posedge clk);
            #1.5;
            if (bias_en && bias_edge < 0) bias_edge = edges;
            if (!int_hold && release_edge < 0) release_edge = edges;
            if (valid && valid_edge < 0) valid_edge = edges;
        end
        $display("  wake %0d: bias_en at edge %0d, int_hold low at edge %0d, valid at edge %0d",
                 number, bias_edge, release_edge, valid_edge);
        checks += 4;
        if (bias_edge != BIAS_EDGE) fail("bias_en edge");
        if (release_edge != RELEASE_EDGE) fail("int_hold edge");
        if (valid_edge != VALID_EDGE) fail("valid edge");
        if (valid_edge < 0 || valid_edge > WORST_VALID_EDGE) fail("valid later than worst case");
        drop_en("drop after valid");
        wait_clocks(random_range(1, 4));
    endtask

    // Wake interrupted at a random clock
    task automatic wake_interrupted();
        raise_en();
        wait_clocks(random_range(0, VALID_EDGE + 4));
        $display("  interrupted wake: EN dropped after %0d edges", edges);
        drop_en("drop mid-run");
        wait_clocks(random_range(1, 4));
    endtask

    // EN dropped with the clock stopped
    task automatic wake_stopped_clock();
        raise_en();
        wait_clocks(VALID_EDGE + 4);
        #1;
        clock_running = 1'b0;
        model_known = 1'b0;
        #20;
        checks++;
        if (valid !== 1'b1) fail("valid lost with the clock stopped");
        en = 1'b0;
        #0.01;
        check_powerdown("drop with clock stopped");
        repeat (8) begin
            #5;
            check_powerdown("clock stopped");
        end
        $display("  EN dropped with the clock stopped");
        clock_running = 1'b1;
        wait_clocks(3);
        model_known = 1'b1;
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));
        first_seed = seed;
        start_high = $test$plusargs("start_high");
        $display("tb_breve_seq: seed %0d, EN %0s at t = 0, flops sync=%b count=%0d int_hold_q=%b valid_q=%b",
                 seed, start_high ? "high" : "low", dut.sync, dut.count, dut.int_hold_q, dut.valid_q);

        if (start_high) begin
            // Unreset start with EN high
            en = 1'b1;
            clock_running = 1'b1;
            #0.01;
            wait_clocks(VALID_EDGE + 20);
            $display("  %0d clocks with EN high from t = 0, valid=%b int_hold=%b", VALID_EDGE + 20,
                     valid, int_hold);
            drop_en("drop after unreset start");
            wait_clocks(2);
        end else begin
            // Unreset start with EN low and no clock
            repeat (10) begin
                #5;
                check_powerdown("no clock");
            end

            // EN low with a clock
            clock_running = 1'b1;
            repeat (10) begin
                @(clk);
                #1;
                check_powerdown("clock running");
            end
        end

        model_known = 1'b1;
        for (int wake = 0; wake < WAKES; wake++) begin
            if (wake % 2 == 0) wake_full(wake);
            else wake_interrupted();
        end
        wake_stopped_clock();
        wake_full(WAKES);

        $display("tb_breve_seq: seed %0d, %0d checks, %0d codes compared, %0d failures",
                 first_seed, checks, codes_checked, failures);
        $display("RESULT failures %0d", failures);
        $finish;
    end

    // Watchdog
    initial begin
        #1ms;
        $display("tb_breve_seq: watchdog expired");
        $fatal(1, "watchdog");
    end

endmodule
