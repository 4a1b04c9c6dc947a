// Code register

module code_register (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       load,
    input  logic [7:0] code_in,
    output logic [7:0] code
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

    // Hold the code
    always_ff @(posedge clock or negedge code_reset_n)
        if (!code_reset_n)
            code <= 8'd0;
        else if (load)
            code <= code_in;

endmodule
