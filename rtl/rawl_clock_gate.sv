`timescale 1ns/1ps

module rawl_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clock
);

`ifdef RAWL_CLOCK_GATE_CELL
    // the layout flow takes the kit's integrated gate, which it times as one cell
    sky130_fd_sc_hd__dlclkp_1 icg (.CLK(clk), .GATE(enable), .GCLK(gated_clock));
`else
    logic enable_latched;

    always_latch
        if (!clk)
            enable_latched = enable;

    assign gated_clock = clk & enable_latched;
`endif

endmodule
