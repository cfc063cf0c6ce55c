`timescale 1ns / 1ps

module trim_reg_reset;

    localparam real PERIOD = 100.0;
    localparam int EPISODES = 50;
    localparam int CYCLES = 40;

    supply1 vdd;
    supply0 vss;
    logic clk = 1'b0;
    logic reset_n;
    logic trim_write = 1'bx;
    logic [2:0] trim_data = 3'bxxx;
    logic trim_lock = 1'bx;
    wire [2:0] trim_code;
    wire trim_locked;
    wire [7:0] select;

    trim_reg dut (.*);

    // Icarus 13 returns 1 from $isunknown of a concatenation, so the outputs are gathered on a wire.
    wire [11:0] outputs = {trim_code, trim_locked, select};

    always #(PERIOD / 2) clk = ~clk;

    int unknowns = 0;
    int checks = 0;
    int seed = 1;

    function automatic int draw(input int range);
        return $unsigned($random(seed)) % range;
    endfunction

    task automatic check(input string where);
        checks++;
        if ($isunknown(outputs)) begin
            unknowns++;
            if (unknowns <= 20)
                $display("unknown at %0t (%s): code %b locked %b select %b",
                         $time, where, trim_code, trim_locked, select);
        end
    endtask

    // The flops start unknown and the inputs float until the reset is released, as at power-up.
    initial begin
        $timeformat(-9, 1, " ns", 0);
        #(PERIOD / 8) reset_n = 1'b0;
        for (int episode = 0; episode < EPISODES; episode++) begin
            repeat (draw(3) + 1) @(negedge clk);
            #(PERIOD / 4) reset_n = 1'b1;
            #1 check("release");
            trim_write = 1'b0;
            trim_data = 3'b000;
            trim_lock = 1'b0;
            for (int count = 0; count < CYCLES; count++) begin
                @(negedge clk);
                check("cycle");
                trim_write = draw(2);
                trim_data = draw(8);
                trim_lock = draw(10) == 0;
            end
            @(negedge clk);
            check("cycle");
            #((draw(8) + 1) * PERIOD / 20) reset_n = 1'b0;
            trim_write = 1'bx;
            trim_data = 3'bxxx;
            trim_lock = 1'bx;
        end
        $display("checks = %0d", checks);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
