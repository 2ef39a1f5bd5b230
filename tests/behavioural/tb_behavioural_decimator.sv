// Behavioural view through the decimator
`timescale 1ns / 1fs

module tb_behavioural_decimator;

    `include "stimulus.svh"

    logic signed [23:0] dout;
    logic dvalid;

    int words = 1040;
    string codes_file = "decimator_codes.txt";
    string words_file = "decimator_words.txt";
    int codes_out;
    int words_out;

    int valid_clocks = 0;
    int recorded = 0;
    bit dvalid_before = 1'b0;

    breve_loop_behavioural loop (
        .CLK   (clk),
        .EN    (en),
        .INP   (inp),
        .INN   (inn),
        .CODE  (code),
        .VALID (valid)
    );

    breve_decimator decimator (
        .clk    (clk),
        .en     (en),
        .valid  (valid),
        .code   (code),
        .mode   (1'b0),
        .dout   (dout),
        .dvalid (dvalid)
    );

    // Record the code that the decimator takes on every VALID edge
    always @(posedge clk) begin
        if (en && valid === 1'b1 && recorded < words) begin
            if (decode(code) == 99) fail($sformatf("CODE is %b", code));
            $fdisplay(codes_out, "%0d", decode(code));
            valid_clocks++;
        end
    end

    // Record DOUT between edges on every DVALID clock
    always @(negedge clk) begin
        if (en && recorded < words) begin
            if (dvalid === 1'b1) begin
                if (dvalid_before) fail("DVALID wider than one clock");
                if ($isunknown(dout)) fail("DOUT unknown with DVALID high");
                $fdisplay(words_out, "%0d %0d", valid_clocks, dout);
                recorded++;
                if (recorded % 256 == 0) $display("tb_behavioural_decimator: %0d words", recorded);
            end
            if ($isunknown(dvalid)) fail("DVALID unknown");
            dvalid_before = dvalid === 1'b1;
        end
    end

    initial begin
        if ($value$plusargs("words=%d", words)) ;
        if ($value$plusargs("codes_file=%s", codes_file)) ;
        if ($value$plusargs("words_file=%s", words_file)) ;
        amplitude = FULL_SCALE_V * 10.0 ** (LEVEL_DBFS / 20.0);
        omega = 2.0 * PI * TONE_HZ;
        codes_out = $fopen(codes_file, "w");
        words_out = $fopen(words_file, "w");
        if (codes_out == 0 || words_out == 0) begin
            $display("tb_behavioural_decimator: cannot open %0s or %0s", codes_file, words_file);
            $fatal(1);
        end

        // Raise EN between edges with mode 0 held
        repeat (EN_CLOCKS) @(posedge clk);
        @(negedge clk);
        en = 1'b1;
        $display("tb_behavioural_decimator: EN high, recording %0d words", words);

        // Run until the words are in
        wait (recorded == words);
        @(negedge clk);
        en = 1'b0;
        #1;
        if (dvalid !== 1'b0 || dout !== 24'sd0) fail("EN low did not clear DOUT and DVALID");

        $fclose(codes_out);
        $fclose(words_out);
        $display("RESULT valid_clocks %0d", valid_clocks);
        $display("RESULT words %0d", recorded);
        $display("RESULT failures %0d", failures);
        $finish;
    end

endmodule
