// Decimator reset check
`timescale 1ns / 1ps

module reset_test;

    logic clk = 1'b0;
    logic en;
    logic valid = 1'b0;
    logic [1:0] code = 2'b00;
    logic mode = 1'b1;
    logic signed [23:0] dout;
    logic dvalid;
    int x_outputs = 0;
    int samples = 0;
    int words = 0;
    logic dvalid_before = 1'b0;
    int seed = 7;

    breve_decimator dut (
        .clk    (clk),
        .en     (en),
        .valid  (valid),
        .code   (code),
        .mode   (mode),
        .dout   (dout),
        .dvalid (dvalid)
    );

    always #5 clk = !clk;

    // Random codes on the falling edge once valid
    always @(negedge clk) begin
        if (valid) begin
            case ($unsigned($random(seed)) % 3)
                0:       code <= 2'b01;
                1:       code <= 2'b11;
                default: code <= 2'b00;
            endcase
        end else begin
            code <= 2'b00;
        end
    end

    task automatic check_known(string phase);
        samples++;
        if ($isunknown(dout))   begin x_outputs++; $display("  X on dout at %0t (%0s)", $time, phase); end
        if ($isunknown(dvalid)) begin x_outputs++; $display("  X on dvalid at %0t (%0s)", $time, phase); end
        if (dvalid === 1'b1 && dvalid_before !== 1'b1) words++;
        dvalid_before = dvalid;
    endtask

    initial begin
        // Hold en low with the clock running
        en = 1'bx;
        #1;
        en = 1'b0;
        repeat (8) begin
            @(negedge clk);
            #1;
            check_known("en low");
        end
        $display("reset_test: en low, dvalid=%b dout=%0d", dvalid, dout);

        // Release, wait as the sequencer does, then run past the first words in each mode
        for (int pass = 0; pass < 2; pass++) begin
            #2;
            en = 1'b1;
            repeat (34) begin
                @(clk);
                #1;
                check_known("en high, before valid");
            end
            @(posedge clk);
            #1;
            valid = 1'b1;
            words = 0;
            repeat (2 * (mode ? 512 * 20 : 64 * 24)) begin
                @(clk);
                #1;
                check_known("valid");
            end
            $display("reset_test: mode %0d after valid, %0d words, dout=%0d", mode, words, dout);

            // Back to en low, and the other mode
            @(posedge clk);
            #1;
            en = 1'b0;
            valid = 1'b0;
            mode = !mode;
            repeat (4) begin
                @(negedge clk);
                #1;
                check_known("en low again");
            end
        end

        $display("reset_test: %0d samples, %0d unknown outputs", samples, x_outputs);
        $display("RESULT x_outputs %0d", x_outputs);
        $finish;
    end

endmodule
