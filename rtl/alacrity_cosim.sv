// alacrity_cosim: the controller as ngspice's d_cosim sees it, with one input vector and one
// output vector. In the deck's A-element the first node of each bracket is the highest bit.
//   din  = {cmp, code_in[7:0], force_en, freeze, rst_n, clk}               13 bits
//   dout = {track2, track1, code2[8:0], code1[8:0], rst2, sig2, rst1, sig1}  24 bits
`timescale 1ns / 1ps
`default_nettype none

module alacrity_cosim (
    input  wire [12:0] din,
    output wire [23:0] dout
);
  alacrity_ctrl u_ctrl (
      .clk    (din[0]),
      .rst_n  (din[1]),
      .freeze (din[2]),
      .force_en(din[3]),
      .code_in(din[11:4]),
      .cmp    (din[12]),
      .sig1   (dout[0]),
      .rst1   (dout[1]),
      .sig2   (dout[2]),
      .rst2   (dout[3]),
      .track1 (dout[22]),
      .track2 (dout[23]),
      .code1  (dout[12:4]),
      .code2  (dout[21:13])
  );
endmodule

`default_nettype wire
