// Behavioural view through the decimator
`timescale 1ns / 1fs

module tb_behavioural_decimator;

    localparam real PERIOD_NS = 1953.125;
    localparam real PERIOD_S = 1.0 / 512e3;
    localparam real FULL_SCALE_V = 0.5;
    localparam real COMMON_MODE_V = 0.9;
    localparam real LEVEL_DBFS = -3.0;
    localparam real TONE_HZ = 562.5;
    localparam real PI = 3.141592653589793;
    localparam int EN_CLOCKS = 3;

    logic clk = 1'b0;
    logic en = 1'b0;
    real inp = COMMON_MODE_V;
    real inn = COMMON_MODE_V;
    logic [1:0] code;
    logic valid;
    logic signed [23:0] dout;
    logic dvalid;

    int words = 1040;
    string codes_file = "decimator_codes.txt";
    string words_file = "decimator_words.txt";
    int codes_out;
    int words_out;

    real amplitude;
    real omega;
    real start;
    real drive;
    int clock = 0;
    int valid_clocks = 0;
    int recorded = 0;
    int failures = 0;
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

    always #(PERIOD_NS / 2.0) clk = !clk;

    function automatic int decode(input logic [1:0] value);
        case (value)
            2'b01:   return 1;
            2'b00:   return 0;
            2'b11:   return -1;
            default: return 99;
        endcase
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= 10) $display("  FAIL at %0t ns: %0s", $time, message);
    endtask

    // Drive the sine's mean over each period from its rising edge
    always @(posedge clk) begin
        start = clock * PERIOD_S;
        drive = amplitude * ($cos(omega * start) - $cos(omega * (start + PERIOD_S))) / (omega * PERIOD_S);
        inp <= COMMON_MODE_V + 0.5 * drive;
        inn <= COMMON_MODE_V - 0.5 * drive;
        clock++;
    end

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
