// Settling sequence bench
`timescale 1ns / 1ps

module settle_sequence_tb;

    localparam time PERIOD = 50;
    localparam int EDGE_LIMIT = 4000;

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

    int start_code = 0;
    int first_code = 64;
    int second_code = 0;
    int idle_edges = 480;

    initial begin
        int edge_index;
        int idle_left;
        int targets[2];
        void'($value$plusargs("start=%d", start_code));
        void'($value$plusargs("first=%d", first_code));
        void'($value$plusargs("second=%d", second_code));
        void'($value$plusargs("idle=%d", idle_edges));
        targets = '{first_code, second_code};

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

        // Load each target for the next edge, then hold it for the idle edges after busy falls
        edge_index = 0;
        foreach (targets[index]) begin
            load = 1'b1;
            code_in = 8'(targets[index]);
            $display("load %0d", targets[index]);
            idle_left = -1;
            while (idle_left != 0 && edge_index < EDGE_LIMIT) begin
                @(posedge clock);
                #1;
                $display("edge %0d code %0d high_gain %0b busy %0b", edge_index, code, high_gain, busy);
                edge_index++;
                if (idle_left > 0)
                    idle_left--;
                else if (idle_left < 0 && busy === 1'b0)
                    idle_left = idle_edges;
                @(negedge clock);
                load = 1'b0;
            end
            if (idle_left != 0)
                $display("Error: no settled code after %0d edges", edge_index);
        end
        $finish(0);
    end

endmodule
