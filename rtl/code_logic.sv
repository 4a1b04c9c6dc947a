// Code logic

module code_logic (
    input  logic         clock,
    input  logic         reset_n,
    input  logic         load,
    input  logic [7:0]   code_in,
    output logic [254:0] on,
    output logic [254:0] on_n
);

    logic [7:0] code;

    code_register register (
        .clock   (clock),
        .reset_n (reset_n),
        .load    (load),
        .code_in (code_in),
        .code    (code)
    );

    code_decoder decoder (
        .code (code),
        .on   (on),
        .on_n (on_n)
    );

endmodule
