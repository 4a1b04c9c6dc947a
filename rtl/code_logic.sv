// Code logic

module code_logic (
    input  logic         clock,
    input  logic         reset_n,
    input  logic         load,
    input  logic [7:0]   code_in,
    input  logic         high_gain_in,
    output logic [7:0]   code,
    output logic         high_gain,
    output logic         busy,
    output logic [254:0] on,
    output logic [254:0] on_n
);

    code_register register (
        .clock        (clock),
        .reset_n      (reset_n),
        .load         (load),
        .code_in      (code_in),
        .high_gain_in (high_gain_in),
        .code         (code),
        .high_gain    (high_gain),
        .busy         (busy)
    );

    code_decoder decoder (
        .code (code),
        .on   (on),
        .on_n (on_n)
    );

endmodule
