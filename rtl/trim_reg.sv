module trim_reg (
    // The flow's power grid makes its own supplies, which the netlist script names back to these.
`ifndef POWER_GRID
    inout  wire        vdd,
    inout  wire        vss,
`endif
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

    logic       write_clock;
    logic [7:0] decoded;
    logic [2:0] closed_code;

    // The flops see CLK only while an accepted write is pending, so a free-running
    // clock draws no current and puts no edges on the core's ground.
    clock_gate gate (.clock(clk), .enable(trim_write && !trim_locked), .gated(write_clock));

    // code and lock, at the write pulse's rising edge
    always_ff @(posedge write_clock or negedge reset_n) begin
        if (!reset_n) begin
            trim_code <= MID_CODE;
            trim_locked <= 1'b0;
        end else begin
            trim_code <= trim_data;
            trim_locked <= trim_lock;
        end
    end

    // new tap, at the write pulse's falling edge
    always_ff @(negedge write_clock or negedge reset_n) begin
        if (!reset_n)
            closed_code <= MID_CODE;
        else
            closed_code <= trim_code;
    end

    // A new code opens the old tap at once and the new one closes half a period later.
    // Each select is one product of both codes, and only one of them changes at an edge,
    // so a glitch of the changing decoder can only reach the tap that the steady one holds.
    assign decoded = 8'b1 << trim_code;
    assign select = decoded & (8'b1 << closed_code);

endmodule
