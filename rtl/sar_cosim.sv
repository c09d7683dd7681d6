// ----------------------------------------------------------------------------
// rtl/sar_cosim.sv   sar_trim with one vector in, one out
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim maps its first digital node onto the most significant bit of each vector.
module sar_cosim (
    input  logic [2:0] din,     // {comp, rstn, clk}
    output logic [7:0] dout     // {done, cal, trim[5:0]}
);

    sar_trim core (
        .clk   (din[0]),
        .rst_n (din[1]),
        .comp  (din[2]),
        .trim  (dout[5:0]),
        .cal   (dout[6]),
        .done  (dout[7])
    );

endmodule
