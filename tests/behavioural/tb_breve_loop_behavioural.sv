// Behavioural view testbench
`timescale 1ns / 1fs

module tb_breve_loop_behavioural;

    `include "stimulus.svh"

    localparam int VALID_EDGE = 2 + 32;
    localparam int TAIL_CLOCKS = 4;

    int codes = 65536;
    string codes_file = "codes.txt";
    string inputs_file = "inputs.txt";
    int codes_out;
    int inputs_out;

    int edges_after_en = 0;
    int released_clocks = 0;
    int first_code_clock = 0;
    int recorded = 0;
    int valid_edge = -1;
    bit valid_seen = 1'b0;
    bit done = 1'b0;

    breve_loop_behavioural dut (
        .CLK   (clk),
        .EN    (en),
        .INP   (inp),
        .INN   (inn),
        .CODE  (code),
        .VALID (valid)
    );

    // Count the edges after EN
    always @(posedge clk) begin
        if (en) edges_after_en++;
    end

    // Record the input of every released period up to the last code's
    // The difference is taken exactly as the view takes it, so the model can be run on
    // the same doubles.
    always @(negedge clk) begin
        if (dut.int_hold === 1'b0 && (recorded == 0 || released_clocks < first_code_clock + codes)) begin
            $fdisplay(inputs_out, "%.17e", inp - inn);
            released_clocks++;
        end
    end

    // Record CODE on every VALID clock
    // Both are read before this edge updates them, so each code is the decision of the
    // edge before.
    always @(posedge clk) begin
        if (valid === 1'b1 && recorded < codes) begin
            if (recorded == 0) begin
                $fdisplay(codes_out, "# breve_loop_behavioural, %.1f dBFS at %.1f Hz, one code a VALID clock",
                          LEVEL_DBFS, TONE_HZ);
                first_code_clock = released_clocks - 1;
                $fdisplay(codes_out, "# first_code_clock = %0d", first_code_clock);
            end
            if (decode(code) == 99) fail($sformatf("CODE is %b", code));
            $fdisplay(codes_out, "%0d", decode(code));
            recorded++;
            if (recorded % 16384 == 0) $display("tb_breve_loop_behavioural: %0d codes", recorded);
        end
    end

    // Check VALID and CODE between edges
    always @(negedge clk) begin
        if (en && !done) begin
            if (valid === 1'b1 && !valid_seen) begin
                valid_seen = 1'b1;
                valid_edge = edges_after_en;
            end
            if (valid_seen && valid !== 1'b1) fail("VALID fell while EN was high");
            if (valid !== 1'b1 && code !== 2'b00) fail($sformatf("CODE is %b while VALID is low", code));
        end
    end

    initial begin
        if ($value$plusargs("codes=%d", codes)) ;
        if ($value$plusargs("codes_file=%s", codes_file)) ;
        if ($value$plusargs("inputs_file=%s", inputs_file)) ;
        amplitude = FULL_SCALE_V * 10.0 ** (LEVEL_DBFS / 20.0);
        omega = 2.0 * PI * TONE_HZ;
        codes_out = $fopen(codes_file, "w");
        inputs_out = $fopen(inputs_file, "w");
        if (codes_out == 0 || inputs_out == 0) begin
            $display("tb_breve_loop_behavioural: cannot open %0s or %0s", codes_file, inputs_file);
            $finish;
        end

        // Raise EN between edges and check that nothing is valid yet
        repeat (EN_CLOCKS) @(posedge clk);
        @(negedge clk);
        if (valid !== 1'b0 || code !== 2'b00) fail("outputs not cleared with EN low");
        en = 1'b1;
        $display("tb_breve_loop_behavioural: EN high, recording %0d codes", codes);

        // Run until the record is full
        wait (recorded == codes);
        @(negedge clk);
        done = 1'b1;
        if (valid_edge != VALID_EDGE)
            fail($sformatf("VALID rose %0d edges after EN, expected %0d", valid_edge, VALID_EDGE));

        // Drop EN and check that it clears the outputs at once and stays so
        en = 1'b0;
        #1;
        if (valid !== 1'b0 || code !== 2'b00) fail("EN low did not clear VALID and CODE");
        repeat (TAIL_CLOCKS) @(negedge clk);
        if (valid !== 1'b0 || code !== 2'b00) fail("VALID or CODE set again with EN low");

        $fclose(codes_out);
        $fclose(inputs_out);
        $display("RESULT valid_edge %0d", valid_edge);
        $display("RESULT valid_clocks %0d", recorded);
        $display("RESULT released_clocks %0d", released_clocks);
        $display("RESULT failures %0d", failures);
        $finish;
    end

endmodule
