// alacrity_cosim: the controller as ngspice's d_cosim sees it, with one input vector and one
// output vector. In the deck's A-element the first node of each bracket is the highest bit.
//   din  = {cmp[NPAIRS-1:0], code_in[7:0], force_en[NPAIRS-1:0], freeze[NPAIRS-1:0], rst_n, clk}
//   dout = pair p in bits 24p to 24p+23, each
//          {track2, track1, code2[8:0], code1[8:0], rst2, sig2, rst1, sig1}
// With NPAIRS = 1 these are the 13 and 24 bits of the single macro.
`timescale 1ns / 1ps
`default_nettype none

module alacrity_cosim #(
    parameter int NPAIRS = 1
) (
    input  wire [9+3*NPAIRS:0]   din,
    output wire [24*NPAIRS-1:0]  dout
);
  wire [NPAIRS-1:0]      sig1, rst1, sig2, rst2, track1, track2;
  wire [NPAIRS-1:0][8:0] code1, code2;

  alacrity_ctrl #(.NPAIRS(NPAIRS)) u_ctrl (
      .clk     (din[0]),
      .rst_n   (din[1]),
      .freeze  (din[2 +: NPAIRS]),
      .force_en(din[2+NPAIRS +: NPAIRS]),
      .code_in (din[2+2*NPAIRS +: 8]),
      .cmp     (din[10+2*NPAIRS +: NPAIRS]),
      .sig1    (sig1),
      .rst1    (rst1),
      .sig2    (sig2),
      .rst2    (rst2),
      .track1  (track1),
      .track2  (track2),
      .code1   (code1),
      .code2   (code2)
  );

  for (genvar p = 0; p < NPAIRS; p++) begin : g_pair
    assign dout[24*p +: 24] = {track2[p], track1[p], code2[p], code1[p], rst2[p], sig2[p],
                               rst1[p], sig1[p]};
  end
endmodule

`default_nettype wire
