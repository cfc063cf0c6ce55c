module trim_reg (
    inout  wire        vdd,
    inout  wire        vss,
    input  logic       clk,
    input  logic       reset_n,
    input  logic       trim_write,
    input  logic [2:0] trim_data,
    input  logic       trim_lock,
    output logic [2:0] trim_code,
    output logic       trim_locked,
    output logic [7:0] select
);

    localparam logic [2:0] MID_CODE = 3'b100;

    logic       accept;
    logic [2:0] next_code;
    logic [7:0] target;

    assign accept = trim_write && !trim_locked;
    assign next_code = accept ? trim_data : trim_code;
    assign target = 8'b1 << next_code;

    // code and lock
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            trim_code <= MID_CODE;
            trim_locked <= 1'b0;
        end else if (accept) begin
            trim_code <= trim_data;
            trim_locked <= trim_lock;
        end
    end

    // The selects come straight from flops, so a decoder glitch never closes a second tap.
    // A tap closes only while no other tap is closed, which opens every tap for one period on a change.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            select <= 8'b1 << MID_CODE;
        else if ((select & ~target) != 8'b0)
            select <= 8'b0;
        else
            select <= target;
    end

endmodule
