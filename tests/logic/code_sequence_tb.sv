// Code sequence bench
`timescale 1ns / 1ps

module code_sequence_tb;

    localparam time PERIOD = 50;
    localparam int EDGE_LIMIT = 1000;

    logic         clock = 1'b0;
    logic         reset_n = 1'b0;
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

    int start_code = 125;
    int first_code = 131;
    int reload_at = 129;
    int second_code = 122;
    int idle_edges = 10;

    initial begin
        int edge_index;
        int idle_left;
        bit reloaded;
        void'($value$plusargs("start=%d", start_code));
        void'($value$plusargs("first=%d", first_code));
        void'($value$plusargs("reload_at=%d", reload_at));
        void'($value$plusargs("second=%d", second_code));
        void'($value$plusargs("idle=%d", idle_edges));

        // Reset, then settle at the start code
        repeat (3) @(negedge clock);
        reset_n = 1'b1;
        repeat (3) @(negedge clock);
        load = 1'b1;
        code_in = 8'(start_code);
        @(negedge clock);
        load = 1'b0;
        while (busy !== 1'b0)
            @(negedge clock);
        repeat (2) @(negedge clock);
        $display("start code %0d high_gain %0b busy %0b", code, high_gain, busy);

        // Load the first target for the next edge
        load = 1'b1;
        code_in = 8'(first_code);
        edge_index = 0;
        idle_left = -1;
        reloaded = 1'b0;
        while (idle_left != 0 && edge_index < EDGE_LIMIT) begin
            @(posedge clock);
            #1;
            $display("edge %0d code %0d high_gain %0b busy %0b", edge_index, code, high_gain, busy);
            edge_index++;
            if (idle_left > 0)
                idle_left--;

            // Reload on reaching the reload code, then count idle edges once settled
            @(negedge clock);
            load = 1'b0;
            if (!reloaded && code == 8'(reload_at)) begin
                load = 1'b1;
                code_in = 8'(second_code);
                reloaded = 1'b1;
                $display("reload %0d", second_code);
            end else if (reloaded && idle_left < 0 && code == 8'(second_code) && busy === 1'b0)
                idle_left = idle_edges;
        end

        if (idle_left != 0)
            $display("Error: no settled code after %0d edges", edge_index);
        $finish(0);
    end

endmodule
