// alacrity_ctrl: phase sequencer and 8-step SAR trim search of the alacrity-null ping-pong pair.
//
// One amplifier carries the signal while the other is nulled open loop. A phase is 24 clocks,
// eight SAR steps of three clocks each. Step s (bit b = 7 - s of the nulled amp's code):
//   edge 3s    trial bit b set to 1, RST = 1: the nulled amp is a unity-gain follower of VCM
//   edge 3s+1  RST = 0: inputs shorted at VCM, the output integrates the residual offset
//   edge 3s+3  CMP is read: the bit is kept or cleared (the same edge starts step s+1)
// The eighth read lands on the exchange edge: the nulled amp's final code is stored with
// D8 = 1 (half an LSB up, which centres the one-sided SAR error), that amp takes the signal,
// and the other one enters null at mid-scale (code 128, D8 = 0) in its follower reset.
//
// Each amp's last complete code lives in its own register; the ladder of the amp in the
// signal role always shows that register. freeze holds the roles and both registers and parks
// the nulled amp in reset; force puts code_in (D8 = 0) on both ladders and touches no register.
// Releasing either restarts the null phase at step 0, so only a complete eight-step search
// ever reaches the signal role (design review F8).
//
// Polarity: CMP = 1 when the nulled amp's output rose during integration (SENSE above VCM).
// In this op-amp a higher code (higher VC) raises the output, so CMP = 1 means the trial code
// is too high and the bit is cleared (see CMP_HIGH_CLEARS).
//
// code1/code2 bit 8 is D8 (the half-LSB leg), bits 7..0 the ladder code, bit 7 the MSB.
`timescale 1ns / 1ps
`default_nettype none

module alacrity_ctrl #(
    parameter bit CMP_HIGH_CLEARS = 1'b1  // fixed by the op-amp's trim sense
) (
    input  wire       clk,
    input  wire       rst_n,     // asynchronous reset, active low
    input  wire       freeze,    // hold roles and codes, nulled amp parked in reset
    input  wire       force_en,  // the pin "force" (a Verilog keyword): code_in on both ladders
    input  wire [7:0] code_in,
    input  wire       cmp,       // comparator: SENSE above VCM
    output logic      sig1,      // amp 1 in the signal role
    output logic      rst1,      // amp 1 closed as a follower (null role only)
    output logic      sig2,
    output logic      rst2,
    output logic [8:0] code1,    // ladder 1: {D8, code}
    output logic [8:0] code2
);
  localparam logic [8:0] MID = 9'h080;  // code 128, D8 = 0

  // freeze and force_en are asynchronous pins: two flops each before they act.
  logic [1:0] freeze_s, force_s;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      freeze_s <= 2'b00;
      force_s  <= 2'b00;
    end else begin
      freeze_s <= {freeze_s[0], freeze};
      force_s  <= {force_s[0], force_en};
    end
  wire hold = freeze_s[1] | force_s[1];

  logic       role;      // 0: amp 1 signal, amp 2 null; 1: amp 2 signal, amp 1 null
  logic [2:0] step;      // SAR step, 0..7 (bit 7 - step under trial)
  logic [1:0] sub;       // clock within the step, 0..2
  logic [7:0] trial;     // the nulled amp's search register
  logic [8:0] reg1, reg2;  // last complete codes
  logic       rst_null;  // follower reset of the nulled amp

  wire [2:0] bit_idx = 3'd7 - step;
  wire       keep    = CMP_HIGH_CLEARS ? ~cmp : cmp;

  // The trial register with the bit under test decided by this edge's read.
  logic [7:0] decided;
  always_comb begin
    decided = trial;
    decided[bit_idx] = keep;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      role     <= 1'b0;
      step     <= 3'd0;
      sub      <= 2'd0;
      trial    <= MID[7:0];
      reg1     <= MID;
      reg2     <= MID;
      rst_null <= 1'b1;
    end else if (hold) begin
      // Parked: count and search start over when the pin is released.
      step     <= 3'd0;
      sub      <= 2'd0;
      trial    <= MID[7:0];
      rst_null <= 1'b1;
    end else begin
      if (sub == 2'd2) begin
        // Read edge (3s+3), which is also the set edge of the next step.
        sub      <= 2'd0;
        rst_null <= 1'b1;
        if (step == 3'd7) begin
          // Exchange edge: store the final code with D8 = 1 and swap the roles.
          if (role == 1'b0) reg2 <= {1'b1, decided};
          else reg1 <= {1'b1, decided};
          role  <= ~role;
          step  <= 3'd0;
          trial <= MID[7:0];
        end else begin
          step  <= step + 3'd1;
          trial <= decided | (8'h40 >> step);  // set the next bit down
        end
      end else begin
        sub      <= sub + 2'd1;
        rst_null <= 1'b0;  // edge 3s+1 opens the reset; 3s+2 keeps it open
      end
    end

  // Outputs come straight from flops or from a multiplexer of flops.
  wire [8:0] null_code = {1'b0, trial};
  always_comb begin
    sig1 = (role == 1'b0);
    sig2 = (role == 1'b1);
    rst1 = (role == 1'b1) & rst_null;
    rst2 = (role == 1'b0) & rst_null;
    if (force_s[1]) begin
      code1 = {1'b0, code_in};
      code2 = {1'b0, code_in};
    end else if (role == 1'b0) begin
      code1 = reg1;
      code2 = hold ? reg2 : null_code;
    end else begin
      code1 = hold ? reg1 : null_code;
      code2 = reg2;
    end
  end
endmodule

`default_nettype wire
