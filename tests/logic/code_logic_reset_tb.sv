// Code logic reset test
`timescale 1ns / 1ps

module code_logic_reset_tb;

    localparam time PERIOD = 50;
    localparam int OUTPUTS = 255 + 255 + 8 + 1 + 1;

    logic         clock;
    logic         reset_n;
    logic         load;
    logic [7:0]   code_in;
    logic         high_gain_in;
    logic [7:0]   code;
    logic         high_gain;
    logic         busy;
    logic [254:0] on;
    logic [254:0] on_n;

    code_logic dut (
        .clock        (clock),
        .reset_n      (reset_n),
        .load         (load),
        .code_in      (code_in),
        .high_gain_in (high_gain_in),
        .code         (code),
        .high_gain    (high_gain),
        .busy         (busy),
        .on           (on),
        .on_n         (on_n)
    );

    logic [OUTPUTS - 1:0] unknown_seen = '0;
    int                   checks = 0;

    // Record every output bit that is X or Z
    task automatic check(input string step);
        logic [OUTPUTS - 1:0] outputs;
        logic [OUTPUTS - 1:0] unknown;
        int                   count;
        outputs = {busy, high_gain, code, on_n, on};
        count = 0;
        for (int i = 0; i < OUTPUTS; i++) begin
            unknown[i] = $isunknown(outputs[i]);
            count += unknown[i];
        end
        unknown_seen |= unknown;
        checks++;
        if (count != 0)
            $display("FAIL %s at %t: %0d outputs unknown (code %b, high_gain %b, busy %b)", step,
                     $time, count, code, high_gain, busy);
    endtask

    initial begin
        int total;
        $timeformat(-9, 1, " ns", 0);
        $display("code logic reset test, %0d outputs", OUTPUTS);

        // Assert reset with every other input unknown
        #10 reset_n = 1'b0;
        #1 check("reset with clock unknown");

        // Clock in reset with load, code and gain unknown
        clock = 1'b0;
        repeat (4) begin
            #(PERIOD / 2) clock = 1'b1;
            #1 check("clocked reset");
            #(PERIOD / 2 - 1) clock = 1'b0;
        end

        // Release reset with load low, code and gain unknown
        load = 1'b0;
        #1 reset_n = 1'b1;
        repeat (6) begin
            #(PERIOD / 2 - 1) clock = 1'b1;
            #1 check("after release");
            #(PERIOD / 2 - 1) clock = 1'b0;
            #1;
        end

        total = 0;
        for (int i = 0; i < OUTPUTS; i++)
            total += unknown_seen[i];
        $display("%0d checks", checks);
        $display("reset_unknown_outputs = %0d", total);
        if (total != 0 && !$test$plusargs("figures"))
            $fatal(1, "outputs unknown after reset");
        $finish;
    end

endmodule
