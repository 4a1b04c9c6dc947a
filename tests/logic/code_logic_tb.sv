// Code logic testbench
`timescale 1ns / 1ps

module code_logic_tb;

    localparam time PERIOD = 50;
    localparam int RANDOM_CYCLES = 20000;
    localparam int SHOWN_FAILURES = 10;

    logic         clock = 1'b0;
    logic         reset_n;
    logic         load = 1'b0;
    logic [7:0]   code_in = 8'd0;
    logic [254:0] on;
    logic [254:0] on_n;

    code_logic dut (
        .clock   (clock),
        .reset_n (reset_n),
        .load    (load),
        .code_in (code_in),
        .on      (on),
        .on_n    (on_n)
    );

    always #(PERIOD / 2) clock = ~clock;

    // Reference model
    // The model counts the clock edges since reset release, because loads are ignored until the
    // synchronised release reaches the code flops on the second edge.
    int unsigned model_code = 0;
    int          release_edges = 0;
    int          seed = 1;
    int          checks = 0;
    int          failures = 0;

    function automatic logic [254:0] thermometer(input int unsigned value);
        logic [255:0] ones;
        ones = (256'd1 << value) - 256'd1;
        return ones[254:0];
    endfunction

    task automatic check(input string step);
        logic [254:0] expected;
        expected = thermometer(model_code);
        checks++;
        if (on !== expected || on_n !== ~expected) begin
            failures++;
            if (failures <= SHOWN_FAILURES)
                $display("FAIL %s at %t: code %0d, on %h, on_n %h", step, $time, model_code,
                         on, on_n);
        end
    endtask

    // Drive one clock cycle and check after its rising edge
    task automatic cycle(input string step, input logic reset_level, input logic load_level,
                         input logic [7:0] code_value);
        @(negedge clock);
        reset_n = reset_level;
        load = load_level;
        code_in = code_value;
        if (!reset_level) begin
            model_code = 0;
            release_edges = 0;
        end

        @(posedge clock);
        if (reset_level) begin
            if (release_edges >= 2 && load_level)
                model_code = code_value;
            if (release_edges < 2)
                release_edges++;
        end

        #(PERIOD / 4);
        check(step);
    endtask

    // Assert reset between clock edges and check the outputs clear at once
    task automatic reset_pulse(input string step, input time offset, input int cycles);
        @(negedge clock);
        #(offset);
        reset_n = 1'b0;
        model_code = 0;
        release_edges = 0;
        #1;
        check(step);
        repeat (cycles) cycle(step, 1'b0, $random(seed), $random(seed));
    endtask

    task automatic load_code(input string step, input logic [7:0] value);
        cycle(step, 1'b1, 1'b1, value);
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));
        $timeformat(-9, 1, " ns", 0);
        $display("code logic bench, seed %0d", seed);

        // Ignore loads during reset and release
        #1 reset_n = 1'b0;
        #1 check("initial reset");
        repeat (3) cycle("load in reset", 1'b0, 1'b1, 8'hff);
        repeat (3) cycle("load at release", 1'b1, 1'b1, 8'd200);
        cycle("hold", 1'b1, 1'b0, 8'd17);

        // Load every code up and down
        for (int value = 0; value < 256; value++)
            load_code("ascending", value);
        for (int value = 255; value >= 0; value--)
            load_code("descending", value);

        // Toggle between the ends and their neighbours
        load_code("ends", 8'd0);
        load_code("ends", 8'd255);
        load_code("ends", 8'd0);
        load_code("ends", 8'd1);
        load_code("ends", 8'd254);
        load_code("ends", 8'd127);
        load_code("ends", 8'd128);
        load_code("ends", 8'd255);

        // Load single ones and single zeros
        for (int bit_index = 0; bit_index < 8; bit_index++) begin
            load_code("single one", 8'd1 << bit_index);
            load_code("single zero", ~(8'd1 << bit_index));
        end

        // Hold while the input moves
        load_code("hold", 8'd93);
        repeat (20) cycle("hold", 1'b1, 1'b0, $random(seed));

        // Load back to back
        load_code("back to back", 8'd10);
        load_code("back to back", 8'd11);
        load_code("back to back", 8'd12);
        cycle("back to back", 1'b1, 1'b0, 8'd13);
        load_code("back to back", 8'd13);

        // Reset from full scale mid cycle
        load_code("reset at full scale", 8'd255);
        reset_pulse("reset at full scale", 7, 2);
        repeat (4) load_code("after reset", 8'd66);
        $display("directed: %0d checks, %0d failures", checks, failures);

        // Random loads with random resets
        for (int n = 0; n < RANDOM_CYCLES; n++) begin
            if ($random(seed) % 250 == 0)
                reset_pulse("random reset", 1 + {$random(seed)} % 20, 1 + {$random(seed)} % 3);
            else
                cycle("random", 1'b1, $random(seed), $random(seed));
            if ((n + 1) % 5000 == 0)
                $display("random: %0d cycles, %0d checks, %0d failures", n + 1, checks, failures);
        end

        $display("failures = %0d", failures);
        $display("%0d passed, %0d failed", checks - failures, failures);
        if (failures != 0 && !$test$plusargs("figures"))
            $fatal(1, "code logic bench failed");
        $finish;
    end

endmodule
