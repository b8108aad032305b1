// Phase sequencer and SAR trim search of the alacrity-null ping-pong pair.
`timescale 1ns / 1ps
`default_nettype none

module alacrity_ctrl #(
    // CMP = 1 (SENSE above VCM) means the trial code is too high: a higher code raises VC,
    // and with it the nulled amp's output, so the bit is cleared
    parameter bit CMP_HIGH_CLEARS = 1'b1
) (
    input  wire       clk,
    input  wire       rst_n,     // asserted asynchronously, released synchronously
    input  wire       freeze,    // hold roles and codes, nulled amp parked in reset
    input  wire       force_en,  // the pin "force" (a Verilog keyword): code_in on both ladders
    input  wire [7:0] code_in,
    input  wire       cmp,       // comparator: SENSE above VCM
    output logic      sig1,      // amp 1 in the signal role
    output logic      rst1,      // amp 1 closed as a follower (null role only)
    output logic      sig2,
    output logic      rst2,
    output logic      track1,    // amp 1 closed as a follower of OUT (handover, null role only)
    output logic      track2,
    output logic [8:0] code1,    // ladder 1: {D8, code[7:0]}, D8 the half-LSB leg
    output logic [8:0] code2
);
  localparam logic [8:0] MID = 9'h080;  // code 128, D8 = 0

  // RESET SYNCHRONISER
  logic [1:0] rst_s;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_s <= 2'b00;
    else rst_s <= {rst_s[0], 1'b1};
  wire rst_sync_n = rst_s[1];

  // CMP comes from a continuous-time comparator that may still be moving at the read, so it
  // is sampled on the falling edge before the read edge; a metastable sample has half a clock
  // (2.5 us) to resolve before the SAR uses it. Integration then lasts 1.5 clocks (7.5 us).
  logic cmp_s;
  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) cmp_s <= 1'b0;
    else cmp_s <= cmp;

  // freeze and force_en are asynchronous pins: two flops each before they act.
  logic [1:0] freeze_s, force_s;
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      freeze_s <= 2'b00;
      force_s  <= 2'b00;
    end else begin
      freeze_s <= {freeze_s[0], freeze};
      force_s  <= {force_s[0], force_en};
    end
  wire hold = freeze_s[1] | force_s[1];

  // PHASE SEQUENCER AND SAR
  // A phase is eight steps of three clocks. Step s tries bit 7 - s of the nulled amp's code:
  // edge 3s sets the trial bit and closes RST (follower of VCM), edge 3s+1 opens RST (the
  // output integrates the residual offset), the fall at 3s+2.5 samples CMP and edge 3s+3 keeps
  // or clears the bit and starts step s+1. The eighth read lands on the exchange edge, which
  // stores the final code with D8 = 1 (half an LSB up, centring the one-sided SAR error) and
  // swaps the roles. freeze and force restart the phase at step 0, and each amp's register
  // holds its last complete code, so no partial code reaches the signal role (review F8).
  logic       role;      // 0: amp 1 signal, amp 2 null; 1: amp 2 signal, amp 1 null
  logic [2:0] step;      // SAR step, 0..7 (bit 7 - step under trial)
  logic [1:0] sub;       // clock within the step, 0..2
  logic [7:0] trial;     // the nulled amp's search register
  logic [8:0] reg1, reg2;  // last complete codes
  logic       rst_amp1, rst_amp2;  // follower resets, one flop each (no glitch at an exchange)
  logic       hand1, hand2;  // amp k in its handover: from the last sample to the fall after the exchange

  wire [2:0] bit_idx = 3'd7 - step;
  wire       keep    = CMP_HIGH_CLEARS ? ~cmp_s : cmp_s;

  // The trial register with the bit under test decided by this edge's read.
  logic [7:0] decided;
  always_comb begin
    decided = trial;
    decided[bit_idx] = keep;
  end

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      role     <= 1'b0;
      step     <= 3'd0;
      sub      <= 2'd0;
      trial    <= MID[7:0];
      reg1     <= MID;
      reg2     <= MID;
      rst_amp1 <= 1'b0;
      rst_amp2 <= 1'b1;
    end else if (hold) begin
      // Parked: count and search start over when the pin is released.
      step     <= 3'd0;
      sub      <= 2'd0;
      trial    <= MID[7:0];
      rst_amp1 <= role;
      rst_amp2 <= ~role;
    end else begin
      if (sub == 2'd2) begin
        // Read edge (3s+3), which is also the set edge of the next step.
        sub      <= 2'd0;
        if (step == 3'd7) begin
          // Exchange edge: store the final code with D8 = 1 and swap the roles.
          if (role == 1'b0) reg2 <= {1'b1, decided};
          else reg1 <= {1'b1, decided};
          role     <= ~role;
          rst_amp1 <= ~role;
          rst_amp2 <= role;
          step     <= 3'd0;
          trial    <= MID[7:0];
        end else begin
          rst_amp1 <= role;
          rst_amp2 <= ~role;
          step     <= step + 3'd1;
          trial    <= decided | (8'h40 >> step);  // set the next bit down
        end
      end else begin
        sub      <= sub + 2'd1;
        rst_amp1 <= 1'b0;  // edge 3s+1 opens the reset; 3s+2 keeps it open
        rst_amp2 <= 1'b0;
      end
    end

  // HANDOVER
  // The last sample of a phase (fall 23.5) fixes the final code, so the nulled amp takes it
  // there, with D8 = 1, and closes as a follower of OUT: its output and Miller charge reach
  // the signal level before it drives OUT at the exchange edge. hold is already the value that
  // the exchange edge will see, so a handover always ends in an exchange. The flops fall at
  // 24.5; each is masked by its amp's SIG, which rises at 24 while the flop is steady, so the
  // gate has one input moving at a time and cannot glitch.
  wire last_sample = (step == 3'd7) && (sub == 2'd2) && !hold;
  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      hand1 <= 1'b0;
      hand2 <= 1'b0;
    end else begin
      hand1 <= last_sample && (role == 1'b1);
      hand2 <= last_sample && (role == 1'b0);
    end

  // OUTPUTS
  // The resets come straight from flops. The codes pass a multiplexer of flops whose select
  // moves at an exchange; its glitches last picoseconds, far inside the level shifters' edges.
  wire [8:0] null_code1 = hand1 ? {1'b1, decided} : {1'b0, trial};
  wire [8:0] null_code2 = hand2 ? {1'b1, decided} : {1'b0, trial};
  always_comb begin
    sig1 = (role == 1'b0);
    sig2 = (role == 1'b1);
    rst1 = rst_amp1;
    rst2 = rst_amp2;
    track1 = hand1 & ~sig1;
    track2 = hand2 & ~sig2;
    if (force_s[1]) begin
      code1 = {1'b0, code_in};
      code2 = {1'b0, code_in};
    end else if (role == 1'b0) begin
      code1 = reg1;
      code2 = hold ? reg2 : null_code2;
    end else begin
      code1 = hold ? reg1 : null_code1;
      code2 = reg2;
    end
  end
endmodule

`default_nettype wire
