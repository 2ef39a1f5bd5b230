// Breve-loop wake sequencer

module breve_seq (
    input  logic       clk,
    input  logic       en,
    input  logic       h,
    input  logic       l,
    output logic       bias_en,
    output logic       int_hold,
    output logic [1:0] code,
    output logic       valid
);

    localparam int RELEASE_CLOCKS = 16;
    localparam int VALID_CLOCKS = 16;
    localparam int TOTAL_CLOCKS = RELEASE_CLOCKS + VALID_CLOCKS;
    localparam int COUNT_WIDTH = $clog2(TOTAL_CLOCKS + 1);

    logic [1:0] sync;
    logic [COUNT_WIDTH-1:0] count;
    logic bias_en_q;
    logic int_hold_q;
    logic valid_q;
    logic [1:0] code_q;
    logic released;

    assign released = sync[1];
    assign bias_en_q = released;

    // Reset synchroniser
    always_ff @(posedge clk or negedge en) begin
        if (!en) sync <= 2'b00;
        else     sync <= {sync[0], 1'b1};
    end

    // Wake counter and registered controls
    // The counter is held at zero until release and the controls compare by level, so a
    // start from an arbitrary flop state still converges to the normal sequence.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            count      <= '0;
            int_hold_q <= 1'b1;
            valid_q    <= 1'b0;
        end else begin
            if (!released)
                count <= '0;
            else if (count < COUNT_WIDTH'(TOTAL_CLOCKS))
                count <= count + 1'b1;

            int_hold_q <= !(released && count >= COUNT_WIDTH'(RELEASE_CLOCKS - 1));
            valid_q    <= released && count >= COUNT_WIDTH'(TOTAL_CLOCKS - 1);
        end
    end

    // Quantizer decision on the falling edge
    always_ff @(negedge clk or negedge en) begin
        if (!en) begin
            code_q <= 2'b00;
        end else begin
            case ({h, l})
                2'b11:   code_q <= 2'b01;
                2'b00:   code_q <= 2'b11;
                default: code_q <= 2'b00;
            endcase
        end
    end

    // Output qualification
    // VALID also needs the released integrator and the bias, because EN can be high from
    // power-up and the flops then start in any state without a reset.
    assign bias_en  = bias_en_q & en;
    assign int_hold = int_hold_q | !bias_en_q | !en;
    assign valid    = valid_q & !int_hold_q & bias_en_q & en;
    assign code     = valid ? code_q : 2'b00;

endmodule
