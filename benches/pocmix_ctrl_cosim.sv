// ---------------------------------------------------------------------------
// pocmix_ctrl_cosim.sv  pocmix_ctrl with vector ports for d_cosim
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim lists the bits of a vector from its highest index down, so the
// XSPICE port lists read [clk rst_n enable] and [settle lo_rst ready].
module pocmix_ctrl_cosim (
    input  logic [2:0] in,
    output logic [2:0] out
);

    pocmix_ctrl ctrl (
        .clk    (in[2]),
        .rst_n  (in[1]),
        .enable (in[0]),
        .settle (out[2]),
        .lo_rst (out[1]),
        .ready  (out[0])
    );

endmodule
