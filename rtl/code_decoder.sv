// Code decoder

module code_decoder (
    input  logic [7:0]   code,
    output logic [254:0] on,
    output logic [254:0] on_n
);

    // Decode to thermometer
    always_comb begin
        for (int i = 0; i < 255; i++)
            on[i] = code > 8'(i);
    end

    assign on_n = ~on;

endmodule
