// Behavioural testbench stimulus
// Included at the top of a testbench module.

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
    int failures = 0;

    real amplitude;
    real omega;
    real start;
    real drive;
    int clock = 0;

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
