// Code logic testbench
`timescale 1ns / 1ps

module code_logic_tb;

    localparam time PERIOD = 50;
    localparam int RANDOM_CYCLES = 40000;
    localparam int SETTLE_LIMIT = 600;
    localparam int SHOWN_FAILURES = 10;

    logic         clock = 1'b0;
    logic         reset_n;
    logic         load = 1'b0;
    logic [7:0]   code_in = 8'd0;
    logic         high_gain_in = 1'b1;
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

    always #(PERIOD / 2) clock = ~clock;

    // Reference model
    // Loads are ignored until the synchronised reset release reaches the register on the second
    // edge, so the model counts the edges since release.
    int unsigned model_code = 0;
    int unsigned model_target = 0;
    bit          model_gain = 1'b1;
    bit          model_target_gain = 1'b1;
    int          release_edges = 0;
    int unsigned last_code = 0;
    bit          last_gain = 1'b1;
    int          seed = 1;
    int          checks = 0;
    int          failures = 0;
    int          gain_changes = 0;
    int          reloads = 0;

    function automatic logic [254:0] thermometer(input int unsigned value);
        logic [255:0] ones;
        ones = (256'd1 << value) - 256'd1;
        return ones[254:0];
    endfunction

    function automatic bit model_busy();
        return model_code != model_target || model_gain != model_target_gain;
    endfunction

    task automatic model_reset();
        model_code = 0;
        model_target = 0;
        model_gain = 1'b1;
        model_target_gain = 1'b1;
        release_edges = 0;
    endtask

    // Advance the model by one rising edge
    task automatic model_edge(input logic load_level, input logic [7:0] code_value,
                              input logic gain_value);
        if (release_edges < 2) begin
            release_edges++;
            return;
        end

        if (load_level) begin
            if (model_busy() && (code_value != model_target || gain_value != model_target_gain))
                reloads++;
            model_target = code_value;
            model_target_gain = gain_value;
        end

        if (model_gain != model_target_gain) begin
            if (model_code == 0) begin
                model_gain = model_target_gain;
                gain_changes++;
            end else
                model_code--;
        end else if (model_code < model_target)
            model_code++;
        else if (model_code > model_target)
            model_code--;
    endtask

    task automatic fail(input string step, input string what);
        failures++;
        if (failures <= SHOWN_FAILURES)
            $display("FAIL %s at %t: %s", step, $time, what);
    endtask

    // Compare every output with the model
    task automatic check(input string step);
        logic [254:0] expected;
        expected = thermometer(model_code);
        checks++;
        if (on !== expected || on_n !== ~expected)
            fail(step, $sformatf("thermometer for code %0d, on %h, on_n %h", model_code, on, on_n));
        else if (code !== 8'(model_code))
            fail(step, $sformatf("code %0d, expected %0d", code, model_code));
        else if (high_gain !== model_gain)
            fail(step, $sformatf("high_gain %b, expected %b", high_gain, model_gain));
        else if (busy !== model_busy())
            fail(step, $sformatf("busy %b, expected %b", busy, model_busy()));
    endtask

    // Check the moves themselves, apart from the model
    task automatic check_move(input string step);
        int step_size;
        step_size = int'(code) - int'(last_code);
        if (step_size > 1 || step_size < -1)
            fail(step, $sformatf("code jumped from %0d to %0d", last_code, code));
        if (high_gain !== last_gain && (last_code != 0 || code !== 8'd0))
            fail(step, $sformatf("gain changed between codes %0d and %0d", last_code, code));
        last_code = code;
        last_gain = high_gain;
    endtask

    // Drive one clock cycle and check after its rising edge
    task automatic cycle(input string step, input logic reset_level, input logic load_level,
                         input logic [7:0] code_value, input logic gain_value);
        @(negedge clock);
        reset_n = reset_level;
        load = load_level;
        code_in = code_value;
        high_gain_in = gain_value;
        if (!reset_level) begin
            model_reset();
            last_code = 0;
            last_gain = 1'b1;
        end

        @(posedge clock);
        if (reset_level)
            model_edge(load_level, code_value, gain_value);

        #(PERIOD / 4);
        check(step);
        check_move(step);
    endtask

    task automatic load_code(input string step, input logic [7:0] value, input logic gain);
        cycle(step, 1'b1, 1'b1, value, gain);
    endtask

    task automatic idle(input string step, input int cycles);
        repeat (cycles) cycle(step, 1'b1, 1'b0, $random(seed), $random(seed));
    endtask

    // Run idle until the model settles, then two more clocks
    task automatic settle(input string step);
        int count;
        count = 0;
        while (model_busy() && count < SETTLE_LIMIT) begin
            idle(step, 1);
            count++;
        end
        if (model_busy())
            fail(step, "model did not settle");
        idle(step, 2);
    endtask

    // Run idle until the model reaches a code
    task automatic run_to(input string step, input int unsigned value);
        int count;
        count = 0;
        while (model_code != value && count < SETTLE_LIMIT) begin
            idle(step, 1);
            count++;
        end
        if (model_code != value)
            fail(step, $sformatf("model never reached code %0d", value));
    endtask

    // Assert reset between clock edges and check the outputs clear at once
    task automatic reset_pulse(input string step, input time offset, input int cycles);
        @(negedge clock);
        #(offset);
        reset_n = 1'b0;
        model_reset();
        last_code = 0;
        last_gain = 1'b1;
        #1;
        check(step);
        repeat (cycles) cycle(step, 1'b0, $random(seed), $random(seed), $random(seed));
    endtask

    task automatic report(input string part);
        $display("%s: %0d checks, %0d gain changes, %0d reloads, %0d failures", part, checks,
                 gain_changes, reloads, failures);
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));
        $timeformat(-9, 1, " ns", 0);
        $display("code logic bench, seed %0d", seed);

        // Hold loads through reset and its release
        #1 reset_n = 1'b0;
        #1 check("initial reset");
        repeat (3) cycle("load in reset", 1'b0, 1'b1, 8'hff, 1'b0);
        repeat (3) cycle("load at release", 1'b1, 1'b1, 8'd20, 1'b1);
        cycle("load at release", 1'b1, 1'b0, 8'd17, 1'b0);
        settle("load at release");
        report("reset");

        // Move up and down over the whole range
        load_code("move up", 8'd255, 1'b1);
        settle("move up");
        load_code("move down", 8'd0, 1'b1);
        settle("move down");
        load_code("short move", 8'd1, 1'b1);
        settle("short move");
        report("moves");

        // Reload in mid-move, each way
        load_code("reload up", 8'd100, 1'b1);
        run_to("reload up", 40);
        load_code("reload up", 8'd60, 1'b1);
        settle("reload up");
        load_code("reload down", 8'd10, 1'b1);
        run_to("reload down", 30);
        load_code("reload down", 8'd45, 1'b1);
        settle("reload down");
        load_code("reverse", 8'd90, 1'b1);
        run_to("reverse", 70);
        load_code("reverse", 8'd5, 1'b1);
        settle("reverse");
        report("reloads");

        // Present code, held load and load back to back
        load_code("present code", 8'd5, 1'b1);
        idle("present code", 3);
        repeat (12) load_code("held load", 8'd12, 1'b1);
        settle("held load");
        load_code("back to back", 8'd20, 1'b1);
        load_code("back to back", 8'd21, 1'b1);
        load_code("back to back", 8'd3, 1'b1);
        settle("back to back");

        // Gain change away from code 0
        load_code("gain low", 8'd40, 1'b0);
        settle("gain low");
        load_code("gain high", 8'd200, 1'b1);
        run_to("gain high", 10);
        load_code("gain high", 8'd210, 1'b1);
        settle("gain high");

        // Gain change cancelled on the way down, then restored at code 0
        load_code("gain cancelled", 8'd30, 1'b0);
        run_to("gain cancelled", 150);
        load_code("gain cancelled", 8'd160, 1'b1);
        settle("gain cancelled");
        load_code("gain cancelled at zero", 8'd50, 1'b0);
        run_to("gain cancelled at zero", 0);
        load_code("gain cancelled at zero", 8'd50, 1'b1);
        settle("gain cancelled at zero");

        // Gain change at code 0
        load_code("gain at zero", 8'd0, 1'b1);
        settle("gain at zero");
        load_code("gain at zero", 8'd0, 1'b0);
        settle("gain at zero");
        load_code("gain at zero", 8'd7, 1'b1);
        settle("gain at zero");
        load_code("present gain", 8'd7, 1'b1);
        idle("present gain", 3);
        report("gain");

        // Reset from full scale mid cycle
        load_code("reset at full scale", 8'd255, 1'b0);
        settle("reset at full scale");
        reset_pulse("reset at full scale", 7, 2);
        repeat (4) load_code("after reset", 8'd66, 1'b1);
        settle("after reset");
        report("directed");

        // Random loads, reloads, gain changes and resets
        for (int n = 0; n < RANDOM_CYCLES; n++) begin
            if ($urandom(seed) % 4000 == 0)
                reset_pulse("random reset", 1 + $urandom(seed) % 20, 1 + $urandom(seed) % 3);
            else if ($urandom(seed) % 40 == 0)
                load_code("random load", $urandom(seed), $urandom(seed) % 4 != 0);
            else
                cycle("random idle", 1'b1, 1'b0, $urandom(seed), $urandom(seed));
            if ((n + 1) % 10000 == 0)
                report($sformatf("random %0d cycles", n + 1));
        end

        $display("failures = %0d", failures);
        $display("%0d passed, %0d failed", checks - failures, failures);
        if (failures != 0 && !$test$plusargs("figures"))
            $fatal(1, "code logic bench failed");
        $finish;
    end

endmodule
