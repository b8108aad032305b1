// The controller for two pairs as ngspice's d_cosim sees it, one output port for each pair.
`timescale 1ns / 1ps
`default_nettype none

// The Icarus shim of d_cosim keeps each port's value in 32 bits, and a wider port stalls the
// simulation at its first output, so the two pairs' 48 outputs leave by two ports of 24 bits.
// In the deck's A-element the ports follow each other in this order, the first node of each
// the highest bit:
//   din   = {cmp[1:0], code_in[7:0], force_en[1:0], freeze[1:0], rst_n, clk}
//   dout1 = pair 1, dout0 = pair 0, each {track2, track1, code2[8:0], code1[8:0], rst2, sig2, rst1, sig1}
module alacrity_cosim2 (
    input  wire [15:0] din,
    output wire [23:0] dout1,
    output wire [23:0] dout0
);
  wire [1:0]      sig1, rst1, sig2, rst2, track1, track2;
  wire [1:0][8:0] code1, code2;

  alacrity_ctrl #(.NPAIRS(2)) u_ctrl (
      .clk     (din[0]),
      .rst_n   (din[1]),
      .freeze  (din[3:2]),
      .force_en(din[5:4]),
      .code_in (din[13:6]),
      .cmp     (din[15:14]),
      .sig1    (sig1),
      .rst1    (rst1),
      .sig2    (sig2),
      .rst2    (rst2),
      .track1  (track1),
      .track2  (track2),
      .code1   (code1),
      .code2   (code2)
  );

  assign dout0 = {track2[0], track1[0], code2[0], code1[0], rst2[0], sig2[0], rst1[0], sig1[0]};
  assign dout1 = {track2[1], track1[1], code2[1], code1[1], rst2[1], sig2[1], rst1[1], sig1[1]};
endmodule

`default_nettype wire
