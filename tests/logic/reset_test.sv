// Sequencer reset check
`timescale 1ns / 1ps

module reset_test;

    logic clk = 1'b0;
    logic en;
    logic h = 1'b0;
    logic l = 1'b1;
    logic bias_en;
    logic int_hold;
    logic [1:0] code;
    logic valid;
    int x_outputs = 0;
    int samples = 0;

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

    always #5 clk = !clk;

    // Toggle the quantizer between edges
    always @(posedge clk) begin
        #2;
        {h, l} = ($random & 1) ? 2'b11 : 2'b00;
    end

    task automatic check_known(string phase);
        samples++;
        if ($isunknown(bias_en))  begin x_outputs++; $display("  X on bias_en at %0t (%0s)", $time, phase); end
        if ($isunknown(int_hold)) begin x_outputs++; $display("  X on int_hold at %0t (%0s)", $time, phase); end
        if ($isunknown(code))     begin x_outputs++; $display("  X on code at %0t (%0s)", $time, phase); end
        if ($isunknown(valid))    begin x_outputs++; $display("  X on valid at %0t (%0s)", $time, phase); end
    endtask

    initial begin
        // Hold EN low with the clock running
        en = 1'bx;
        #1;
        en = 1'b0;
        repeat (8) begin
            @(negedge clk);
            #1;
            check_known("en low");
        end
        $display("reset_test: EN low, bias_en=%b int_hold=%b valid=%b code=%b",
                 bias_en, int_hold, valid, code);

        // Release and run past VALID
        #2;
        en = 1'b1;
        repeat (80) begin
            @(clk);
            #1;
            check_known("en high");
        end
        $display("reset_test: EN high, bias_en=%b int_hold=%b valid=%b code=%b",
                 bias_en, int_hold, valid, code);

        $display("reset_test: %0d samples, %0d unknown outputs", samples, x_outputs);
        $display("RESULT x_outputs %0d", x_outputs);
        $finish;
    end

endmodule
