// Code decoder with a broken port list

module code_decoder (
    input  logic [7:0]   code
    output logic [254:0] on,
    output logic [254:0] on_n
);
    assign on = '0;
    assign on_n = '1;
endmodule
