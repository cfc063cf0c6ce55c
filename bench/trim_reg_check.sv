`timescale 1ns / 1ps

module trim_reg_check;

    localparam real PERIOD = 100.0;
    localparam int RANDOM_CYCLES = 4000;

    supply1 vdd;
    supply0 vss;
    logic clk = 1'b0;
    logic reset_n;
    logic trim_write = 1'b0;
    logic [2:0] trim_data = 3'b000;
    logic trim_lock = 1'b0;
    wire [2:0] trim_code;
    wire trim_locked;
    wire [7:0] select;

    trim_reg dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // reference model
    logic [2:0] model_code;
    logic model_locked;
    logic model_open;
    logic [7:0] model_select;

    always @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            model_code <= 3'd4;
            model_locked <= 1'b0;
            model_open <= 1'b0;
        end else if (trim_write && !model_locked) begin
            model_open <= trim_data != model_code;
            model_code <= trim_data;
            model_locked <= trim_lock;
        end
    end

    always @(negedge clk)
        model_open <= 1'b0;

    always_comb begin
        model_select = 8'b0;
        if (!model_open)
            model_select[model_code] = 1'b1;
    end

    int failures = 0;
    int checks = 0;
    int seed = 1;

    task automatic compare(input string where);
        checks++;
        if (trim_code !== model_code || trim_locked !== model_locked || select !== model_select) begin
            failures++;
            if (failures <= 20)
                $display("mismatch at %0t (%s): code %b locked %b select %b, expected %b %b %b",
                         $time, where, trim_code, trim_locked, select,
                         model_code, model_locked, model_select);
        end
    endtask

    // two taps on together, at any instant
    always @(select) begin
        if ($countones(select) > 1) begin
            failures++;
            $display("two taps at %0t: select %b", $time, select);
        end
    end

    // coverage
    bit covered_pair[8][8];
    int writes_after_lock = 0;
    int writes_back_to_back = 0;
    int resets_during_break = 0;
    int resets_during_write = 0;
    int resets_when_locked = 0;
    logic last_accepted = 1'b0;

    always @(posedge clk) begin
        if (reset_n && trim_write) begin
            if (model_locked)
                writes_after_lock++;
            else begin
                covered_pair[model_code][trim_data] = 1'b1;
                if (last_accepted)
                    writes_back_to_back++;
            end
        end
        last_accepted = reset_n && trim_write && !model_locked;
    end

    always @(negedge reset_n)
        #1 compare("reset asserted");

    task automatic assert_reset;
        if (model_open)
            resets_during_break++;
        if (trim_write)
            resets_during_write++;
        if (model_locked)
            resets_when_locked++;
        reset_n = 1'b0;
    endtask

    // outputs in the write pulse, where a new code has every tap open
    always @(posedge clk)
        #(PERIOD / 4) compare("pulse");

    // Outputs are compared a quarter period after the falling edge, and inputs change a
    // quarter period before the rising edge, clear of both edges of the write pulse.
    task automatic cycle(input logic write, input logic [2:0] data, input logic lock);
        @(negedge clk);
        #(PERIOD / 4) compare("cycle");
        trim_write = write;
        trim_data = data;
        trim_lock = lock;
    endtask

    function automatic int draw(input int range);
        return $unsigned($random(seed)) % range;
    endfunction

    task automatic idle(input int count);
        repeat (count) cycle(1'b0, draw(8), draw(2));
    endtask

    task automatic write(input logic [2:0] data, input logic lock);
        cycle(1'b1, data, lock);
    endtask

    // A reset pulse starts at a given time after the inputs last changed, a quarter period
    // before a rising edge. No offset used here starts or ends it on an edge.
    task automatic reset_pulse(input real offset, input real width);
        #(offset) assert_reset();
        #(width) reset_n = 1'b1;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // power-up reset, falling from unknown so that the flops see its edge
        #(PERIOD / 8) reset_n = 1'b0;
        repeat (3) @(negedge clk) compare("in reset");
        #(PERIOD / 4) reset_n = 1'b1;
        idle(3);

        // every code to every code, with and without a change
        for (int from = 0; from < 8; from++) begin
            for (int to = 0; to < 8; to++) begin
                write(from, 1'b0);
                idle(2);
                write(to, 1'b0);
                idle(3);
            end
        end

        // back to back
        for (int code = 0; code < 8; code++)
            write(code, 1'b0);
        for (int code = 7; code >= 0; code -= 2)
            write(code, 1'b0);
        idle(3);

        // lock, then try every code with and without the lock bit
        write(3'd6, 1'b1);
        for (int code = 0; code < 8; code++) begin
            write(code, 1'b0);
            write(code, 1'b1);
        end
        idle(2);
        reset_pulse(PERIOD / 10, PERIOD / 8);
        idle(2);

        // lock written back to back
        write(3'd1, 1'b0);
        write(3'd2, 1'b1);
        write(3'd3, 1'b0);
        idle(3);
        reset_pulse(PERIOD / 10, PERIOD / 8);
        idle(2);

        // reset in the break of a write pulse
        write(3'd0, 1'b0);
        write(3'd7, 1'b0);
        reset_pulse(PERIOD * 0.35, PERIOD / 8);
        idle(3);
        write(3'd2, 1'b0);
        reset_pulse(PERIOD * 0.3, PERIOD * 0.3);
        idle(3);

        // reset while a write waits for its edge, held across the edge
        write(3'd2, 1'b0);
        @(negedge clk);
        #(PERIOD / 4) compare("cycle");
        assert_reset();
        #(PERIOD / 2) reset_n = 1'b1;
        trim_write = 1'b0;
        idle(3);

        // reset while a write waits, released before the edge
        write(3'd5, 1'b0);
        @(negedge clk);
        #(PERIOD / 8) assert_reset();
        #(PERIOD / 8) reset_n = 1'b1;
        trim_write = 1'b0;
        idle(3);

        // random traffic with resets at random points
        for (int count = 0; count < RANDOM_CYCLES; count++) begin
            if (draw(100) < 2)
                reset_pulse((draw(23) * 4 + 2) * PERIOD / 100, PERIOD / 8);
            else
                cycle(draw(100) < 60, draw(8), draw(100) < 3);
        end
        idle(3);

        // coverage misses count as failures
        for (int from = 0; from < 8; from++)
            for (int to = 0; to < 8; to++)
                if (!covered_pair[from][to]) begin
                    failures++;
                    $display("not covered: write from %0d to %0d", from, to);
                end
        if (writes_after_lock == 0 || writes_back_to_back == 0 || resets_during_break == 0
                || resets_during_write == 0 || resets_when_locked == 0) begin
            failures++;
            $display("not covered: after lock %0d, back to back %0d, reset in break %0d, in write %0d, when locked %0d",
                     writes_after_lock, writes_back_to_back, resets_during_break,
                     resets_during_write, resets_when_locked);
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
