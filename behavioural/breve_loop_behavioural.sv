// Breve-loop behavioural view
// Simulation only: not synthesised, not signed off, and kept out of every synthesis and flow file list.

module breve_loop_behavioural (
    input  logic       CLK,
    input  logic       EN,
    input  real        INP,
    input  real        INN,
    output logic [1:0] CODE,
    output logic       VALID
);

    // Begin generated coefficients
    // Written by scripts/behavioural_coefficients.py from tests/cases/loop_parameters_typical.json.
    // Run the script again rather than editing these lines.
    localparam real THRESHOLD_HIGH = 0.026000000000000002;
    localparam real THRESHOLD_LOW = -0.026000000000000002;
    localparam real DAC_PLUS = 0.5;
    localparam real DAC_MINUS = -0.5;
    localparam real OMEGA1 = 128000.0;
    localparam real CHARGE_PLUS = 5e-11;
    localparam real CHARGE_MINUS = 5e-11;
    localparam real EDGE_SLOPE = 0.0;
    localparam real EDGE_SKEW = 0.0;
    localparam real EDGE_REFERENCE = 0.01;
    localparam real EDGE_FLOOR = 1e-05;
    localparam real X1_LIMIT = 0.6;
    localparam real X2_LIMIT = 0.6;

    real early_state [0:24];
    real early_input [0:4];
    real early_dac [0:4];
    real late_state [0:24];
    real late_input [0:4];
    real late_dac [0:4];

    initial begin
        early_state = '{
            0.9998933390220199, 0.0, 0.0, 0.0, 0.0,
            0.980826258288066, 0.019093510930325852, 0.0, 0.0, 0.0,
            0.03153850816887655, 0.01038997499988006, 0.99986023376821, 0.0, 0.0,
            0.02043132091205402, 0.009256539940806855, 0.9629688678321474, 0.03693217021268935, 0.0,
            0.3758717446359927, 0.0592580872453149, 0.24740433593028816, 0.050943298631542004, 0.12245642825298231};
        early_input = '{
            0.013439283225485547, 0.010109078482640239, 0.00017468240009296384, 9.143770973647844e-05, 0.002578958112133765};
        early_dac = '{
            -0.013439283225485547, -0.010109078482640239, -0.00017468240009296384, -9.143770973647844e-05, -0.002578958112133765};
        late_state = '{
            0.9981243010087165, 0.0, 0.0, 0.0, 0.0,
            0.998151198057965, 5.514973280565364e-31, 0.0, 0.0, 0.0,
            0.7259200588871357, 0.010567696181593112, 0.9975427998707558, 0.0, 0.0,
            0.7132613502911619, 0.010568143989912985, 0.9975850709540209, 6.090031101508782e-26, 0.0,
            0.7248663499989243, 0.00359340813381585, 0.33920150137629873, 5.277010517090959e-17, 8.859112416718147e-17};
        late_input = '{
            0.23633807290181774, 0.23294904469650524, 0.08470774672693711, 0.08180165854478699, 0.13731845116652203};
        late_dac = '{
            -0.23633807290181774, -0.23294904469650524, -0.08470774672693711, -0.08180165854478699, -0.13731845116652203};
    end
    // End generated coefficients

    logic high;
    logic low;
    logic previous_high;
    logic previous_low;
    logic int_hold;

    // Loop state (x1i, x1, x2i, x2, y) in volts, as in the loop model
    real state [0:4];
    real vin;
    int code;
    int previous;

    // Probes for waveforms
    // No logic reads them, and the sequencer's bias enable has no load in this view.
    /* verilator lint_off UNUSEDSIGNAL */
    real x1;
    real x2;
    real y;
    logic bias_en;
    /* verilator lint_on UNUSEDSIGNAL */

    breve_seq sequencer (
        .clk      (CLK),
        .en       (EN),
        .h        (high),
        .l        (low),
        .bias_en  (bias_en),
        .int_hold (int_hold),
        .code     (CODE),
        .valid    (VALID)
    );

    function automatic real dac_level(input int value);
        if (value > 0) return DAC_PLUS;
        if (value < 0) return DAC_MINUS;
        return 0.0;
    endfunction

    // H without L maps to zero, as the sequencer does
    function automatic int code_of(input logic above_high, input logic above_low);
        if (above_high && above_low) return 1;
        if (above_high || above_low) return 0;
        return -1;
    endfunction

    function automatic real edge_delay(input real overdrive, input logic rising);
        real size;
        size = overdrive < 0.0 ? -overdrive : overdrive;
        if (size < EDGE_FLOOR) size = EDGE_FLOOR;
        return EDGE_SLOPE * $ln(EDGE_REFERENCE / size) + (rising ? 0.5 * EDGE_SKEW : -0.5 * EDGE_SKEW);
    endfunction

    function automatic real clip(input real value, input real limit);
        if (value > limit) return limit;
        if (value < -limit) return -limit;
        return value;
    endfunction

    // Sample the input once a clock
    // The falling edge lies mid-period, where an input slow against the clock equals its
    // mean over the period, which is what the loop integrates.
    always @(negedge CLK) vin <= INP - INN;

    // Advance over the period just ended, then decide
    // The sequencer's hold is read as it stood during that period, before this edge
    // updates it. An unknown hold counts as held.
    always @(posedge CLK or negedge EN) begin : loop
        real delayed [0:4];
        real next [0:4];
        real sum;
        real step;
        int decision;

        if (!EN || int_hold !== 1'b0) begin
            for (int row = 0; row < 5; row++) next[row] = 0.0;
            previous <= 0;
            previous_high <= 1'b0;
            previous_low <= 1'b1;
        end else begin
            // Hold the old DAC level over the loop delay
            for (int row = 0; row < 5; row++) begin
                sum = 0.0;
                for (int column = 0; column < 5; column++)
                    sum += early_state[5 * row + column] * state[column];
                delayed[row] = sum + (early_input[row] * vin + early_dac[row] * dac_level(previous));
            end

            // Add the charge error of a unit turning on
            if (code != previous && code != 0)
                delayed[0] -= OMEGA1 * dac_level(code) * (code > 0 ? CHARGE_PLUS : CHARGE_MINUS);

            // Move each toggled DAC control by its own edge delay
            if (high != previous_high) begin
                step = dac_level(code_of(high, previous_low)) - dac_level(code_of(previous_high, previous_low));
                delayed[0] += OMEGA1 * step * edge_delay(state[4] - THRESHOLD_HIGH, high);
            end
            if (low != previous_low) begin
                step = dac_level(code_of(high, low)) - dac_level(code_of(high, previous_low));
                delayed[0] += OMEGA1 * step * edge_delay(state[4] - THRESHOLD_LOW, low);
            end

            // Apply the new DAC level for the rest of the period
            for (int row = 0; row < 5; row++) begin
                sum = 0.0;
                for (int column = 0; column < 5; column++)
                    sum += late_state[5 * row + column] * delayed[column];
                next[row] = sum + (late_input[row] * vin + late_dac[row] * dac_level(code));
            end

            // Clip at the integrators' swing
            next[0] = clip(next[0], X1_LIMIT);
            next[1] = clip(next[1], X1_LIMIT);
            next[2] = clip(next[2], X2_LIMIT);
            next[3] = clip(next[3], X2_LIMIT);
            previous <= code;
            previous_high <= high;
            previous_low <= low;
        end

        // Decide on y at the edge
        decision = code_of(next[4] > THRESHOLD_HIGH, next[4] > THRESHOLD_LOW);

        // Register the state and the decision
        for (int row = 0; row < 5; row++) state[row] <= next[row];
        code <= decision;
        high <= next[4] > THRESHOLD_HIGH;
        low <= next[4] > THRESHOLD_LOW;
        x1 <= next[1];
        x2 <= next[3];
        y <= next[4];
    end

endmodule
