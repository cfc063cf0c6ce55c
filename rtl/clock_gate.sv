module clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 cell (.CLK(clock), .GATE(enable), .GCLK(gated));
`else
    // the cell's latch and gate, for RTL simulation
    logic enable_latched;

    always_latch
        if (!clock)
            enable_latched = enable;

    assign gated = clock && enable_latched;
`endif

endmodule
