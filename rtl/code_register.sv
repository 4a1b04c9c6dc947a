// Code register

module code_register (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       load,
    input  logic [7:0] code_in,
    input  logic       high_gain_in,
    output logic [7:0] code,
    output logic       high_gain,
    output logic       busy
);

    logic [1:0] release_sync;
    logic       code_reset_n;

    // Synchronise reset release
    // Reset asserts at once and is released two clock edges later, so the code flops never see a
    // reset edge close to the clock however the reset source is timed.
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};

    assign code_reset_n = release_sync[1];

    logic [7:0] target_code;
    logic       target_gain;
    logic [7:0] next_target_code;
    logic       next_target_gain;

    // Take a new target on load
    assign next_target_code = load ? code_in : target_code;
    assign next_target_gain = load ? high_gain_in : target_gain;

    always_ff @(posedge clock or negedge code_reset_n)
        if (!code_reset_n) begin
            target_code <= 8'd0;
            target_gain <= 1'b1;
        end else begin
            target_code <= next_target_code;
            target_gain <= next_target_gain;
        end

    // Step the code one LSB toward the target
    // A gain change first takes the code down to 0 and switches the gain on a clock that starts
    // and ends at code 0, because the unit current must never change under a nonzero code.
    always_ff @(posedge clock or negedge code_reset_n)
        if (!code_reset_n) begin
            code <= 8'd0;
            high_gain <= 1'b1;
        end else if (next_target_gain != high_gain) begin
            if (code == 8'd0)
                high_gain <= next_target_gain;
            else
                code <= code - 8'd1;
        end else if (next_target_code > code)
            code <= code + 8'd1;
        else if (next_target_code < code)
            code <= code - 8'd1;

    assign busy = code != target_code || high_gain != target_gain;

endmodule
