// Decimator testbench
`timescale 1ns / 1ps

module tb_breve_decimator;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic valid = 1'b0;
    logic [1:0] code = 2'b00;
    logic mode = 1'b0;
    logic signed [23:0] dout;
    logic dvalid;

    int stimulus;
    int words;
    int failures = 0;
    int clocks = 0;
    int emitted = 0;
    bit valid_seen = 1'b0;
    bit dvalid_before = 1'b0;
    string stimulus_path;
    string words_path;

    breve_decimator dut (
        .clk    (clk),
        .en     (en),
        .valid  (valid),
        .code   (code),
        .mode   (mode),
        .dout   (dout),
        .dvalid (dvalid)
    );

    // Check and log the outputs mid-period
    // A word is logged with the clock edge that raised dvalid, counted from the first
    // character of the stimulus as edge 0.
    task automatic check_outputs();
        if (dvalid) begin
            if (!valid_seen) begin
                failures++;
                $display("  dvalid before valid at edge %0d", clocks - 1);
            end
            if (dvalid_before) begin
                failures++;
                $display("  dvalid wider than one clock at edge %0d", clocks - 1);
            end
            $fdisplay(words, "%0d %0d", clocks - 1, dout);
            emitted++;
        end
        dvalid_before = dvalid;
    endtask

    initial begin
        int character;

        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("words=%s", words_path)) begin
            $display("tb_breve_decimator: +stimulus= and +words= are needed");
            $fatal(1);
        end
        stimulus = $fopen(stimulus_path, "r");
        words = $fopen(words_path, "w");
        if (stimulus == 0 || words == 0) begin
            $display("tb_breve_decimator: cannot open %0s or %0s", stimulus_path, words_path);
            $fatal(1);
        end
        $display("tb_breve_decimator: reading %0s", stimulus_path);

        // One character for each clock period, and M or m to set the mode pin
        forever begin
            character = $fgetc(stimulus);
            if (character < 0) break;
            case (character)
                "M": mode = 1'b1;
                "m": mode = 1'b0;
                "\n": ;
                "_", ".", "+", "0", "-": begin
                    en = character != "_";
                    valid = character == "+" || character == "0" || character == "-";
                    if (!en) valid_seen = 1'b0;
                    #4;
                    clk = 1'b0;
                    case (character)
                        "+":     code = 2'b01;
                        "-":     code = 2'b11;
                        default: code = 2'b00;
                    endcase
                    #1;
                    check_outputs();
                    #4;
                    clk = 1'b1;
                    if (en && valid) valid_seen = 1'b1;
                    clocks++;
                    #1;
                end
                default: begin
                    $display("tb_breve_decimator: unknown stimulus character %0d", character);
                    $fatal(1);
                end
            endcase
        end

        $fclose(words);
        $display("tb_breve_decimator: %0d clocks, %0d words, %0d failed checks", clocks, emitted, failures);
        $display("RESULT clocks %0d", clocks);
        $display("RESULT failures %0d", failures);
        $finish;
    end

endmodule
