// Phase sequencer and SAR trim search of the alacrity-null ping-pong pairs: one sequencer and
// one SAR engine serve NPAIRS pairs in turn.
`timescale 1ns / 1ps
`default_nettype none

module alacrity_ctrl #(
    // CMP = 1 (SENSE above VCM) means the trial code is too high: a higher code raises VC,
    // and with it the nulled amp's output, so the bit is cleared
    parameter bit CMP_HIGH_CLEARS = 1'b1,
    // pairs served in turn by the one SAR engine; 1 is the single pair of the macro
    parameter int NPAIRS = 1,
    // A search that moves an amp's code by one LSB is taken only when AGREE successive searches
    // of that amp found the same code; a move of two or more LSB is taken at once. 1 takes
    // every search. 24 holds a code at a boundary through the comparator's decision noise
    // (doc/datasheet.md, "Last bit held"): at even odds a run of 24 comes once in 2^25 searches.
    parameter int AGREE = 24
) (
    input  wire                    clk,
    input  wire                    rst_n,     // asserted asynchronously, released synchronously
    input  wire  [NPAIRS-1:0]      freeze,    // hold a pair's roles and codes, its nulled amp in reset
    input  wire  [NPAIRS-1:0]      force_en,  // the pin "force" (a Verilog keyword): code_in on both ladders
    input  wire  [7:0]             code_in,   // one forced code for every pair
    input  wire  [NPAIRS-1:0]      cmp,       // each pair's comparator: SENSE above VCM
    output logic [NPAIRS-1:0]      sig1,      // amp 1 in the signal role
    output logic [NPAIRS-1:0]      rst1,      // amp 1 closed as a follower (null role only)
    output logic [NPAIRS-1:0]      sig2,
    output logic [NPAIRS-1:0]      rst2,
    output logic [NPAIRS-1:0]      track1,    // amp 1 closed as a follower of OUT (handover, null role only)
    output logic [NPAIRS-1:0]      track2,
    output logic [NPAIRS-1:0][8:0] code1,     // ladder 1: {D8, code[7:0]}, D8 the half-LSB leg
    output logic [NPAIRS-1:0][8:0] code2
);
  localparam logic [8:0] MID = 9'h080;  // code 128, D8 = 0
  localparam int PW = NPAIRS > 1 ? $clog2(NPAIRS) : 1;  // pair index
  localparam int CW = $clog2(AGREE + 1);                // agreeing searches, 0..AGREE

  // RESET SYNCHRONISER
  logic [1:0] rst_s;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_s <= 2'b00;
    else rst_s <= {rst_s[0], 1'b1};
  wire rst_sync_n = rst_s[1];

  // CMP comes from a continuous-time comparator that may still be moving at the read, so each
  // pair's is sampled on the falling edge before the read edge; a metastable sample has half a
  // clock (2.5 us) to resolve before the SAR uses it. Integration then lasts 1.5 clocks (7.5 us).
  logic [NPAIRS-1:0] cmp_s;
  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) cmp_s <= '0;
    else cmp_s <= cmp;

  // freeze and force_en are asynchronous pins: two flops each before they act.
  logic [1:0] freeze_s[NPAIRS], force_s[NPAIRS];
  wire [NPAIRS-1:0] hold, forced;  // the pair's roles and codes held; its ladders forced
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      for (int p = 0; p < NPAIRS; p++) begin
        freeze_s[p] <= 2'b00;
        force_s[p]  <= 2'b00;
      end
    end else begin
      for (int p = 0; p < NPAIRS; p++) begin
        freeze_s[p] <= {freeze_s[p][0], freeze[p]};
        force_s[p]  <= {force_s[p][0], force_en[p]};
      end
    end
  for (genvar p = 0; p < NPAIRS; p++) begin : g_hold
    assign forced[p] = force_s[p][1];
    assign hold[p]   = freeze_s[p][1] | force_s[p][1];
  end

  // PHASE SEQUENCER AND SAR
  // A phase is eight steps of three clocks, given to the pair `cur`. Step s tries bit 7 - s of
  // its nulled amp's code: edge 3s sets the trial bit and closes RST (follower of VCM), edge
  // 3s+1 opens RST (the output integrates the residual offset), the fall at 3s+2.5 samples CMP
  // and edge 3s+3 keeps or clears the bit and starts step s+1. The eighth read lands on the
  // exchange edge, which stores the final code with D8 = 1 (half an LSB up, centring the
  // one-sided SAR error; review F8), swaps that pair's roles and gives the next phase to the
  // next pair. A pair that freeze or force holds gives up its turn at once: the engine moves
  // on with the search at step 0, and the held pair's nulled amp waits in reset. Each amp's
  // register holds its last complete code, so no partial code reaches a signal role. A pair
  // that waits for its turn keeps its roles, its nulled amp in reset on its register's code.
  logic [PW-1:0] cur;        // the pair being searched
  logic [2:0]    step;       // SAR step, 0..7 (bit 7 - step under trial)
  logic [1:0]    sub;        // clock within the step, 0..2
  logic [7:0]    trial;      // the nulled amp's search register
  logic          role[NPAIRS];  // 0: amp 1 signal, amp 2 null; 1: amp 2 signal, amp 1 null
  logic [8:0]    reg1[NPAIRS], reg2[NPAIRS];  // last kept codes
  logic          rst_amp1[NPAIRS], rst_amp2[NPAIRS];  // follower resets, one flop each (no glitch at an exchange)
  logic          hand1[NPAIRS], hand2[NPAIRS];  // amp k in its handover: last sample to the fall after the exchange

  // LAST BIT HELD (review D4)
  // Near a code boundary the comparator's decision noise moves the last bit from one search
  // to the next. Each amp keeps the code that its last search found and how many searches in
  // a row found it; a one-LSB move of the kept code waits for AGREE of them. A register still
  // at its reset value (D8 = 0) takes its first search at once.
  logic [7:0]    found1[NPAIRS], found2[NPAIRS];  // each amp's last search result
  logic [CW-1:0] agree1[NPAIRS], agree2[NPAIRS];  // searches in a row that found it (saturating)

  wire [PW-1:0] next = (NPAIRS == 1 || cur == PW'(NPAIRS - 1)) ? '0 : cur + 1'b1;
  wire          cur_hold = hold[cur];
  wire          cur_role = role[cur];
  wire [2:0]    bit_idx  = 3'd7 - step;
  wire          keep     = CMP_HIGH_CLEARS ? ~cmp_s[cur] : cmp_s[cur];

  // The trial register with the bit under test decided by this edge's read.
  logic [7:0] decided;
  always_comb begin
    decided = trial;
    decided[bit_idx] = keep;
  end

  // What the nulled amp of pair cur keeps from this search, and its new agreement count.
  wire [8:0]    held_code  = cur_role ? reg1[cur] : reg2[cur];
  wire [7:0]    last_found = cur_role ? found1[cur] : found2[cur];
  wire [CW-1:0] last_agree = cur_role ? agree1[cur] : agree2[cur];
  wire           searched   = held_code[8];       // D8 = 0 only in the reset value
  wire [8:0]     held_value = {1'b0, held_code[7:0]};
  wire           one_lsb    = {1'b0, decided} == held_value + 9'd1
                           || {1'b0, decided} + 9'd1 == held_value;
  wire [CW-1:0]  agreeing   = (decided != last_found) ? CW'(1)
                            : (last_agree == CW'(AGREE)) ? last_agree : last_agree + 1'b1;
  // the first search after reset, no move, or two LSB and more: at once; one LSB: on agreement
  wire [8:0]     kept = (searched && one_lsb && agreeing != CW'(AGREE)) ? held_code
                                                                        : {1'b1, decided};

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      cur   <= '0;
      step  <= 3'd0;
      sub   <= 2'd0;
      trial <= MID[7:0];
      for (int p = 0; p < NPAIRS; p++) begin
        role[p]     <= 1'b0;
        reg1[p]     <= MID;
        reg2[p]     <= MID;
        found1[p]   <= MID[7:0];
        found2[p]   <= MID[7:0];
        agree1[p]   <= '0;
        agree2[p]   <= '0;
        rst_amp1[p] <= 1'b0;
        rst_amp2[p] <= 1'b1;
      end
    end else begin
      // Every pair that is not searched waits with its nulled amp in reset.
      for (int p = 0; p < NPAIRS; p++)
        if (p != int'(cur) || hold[p]) begin
          rst_amp1[p] <= role[p];
          rst_amp2[p] <= ~role[p];
        end
      if (cur_hold) begin
        // Parked: the search starts over, on the next pair's turn.
        cur   <= next;
        step  <= 3'd0;
        sub   <= 2'd0;
        trial <= MID[7:0];
      end else if (sub == 2'd2) begin
        // Read edge (3s+3), which is also the set edge of the next step.
        sub <= 2'd0;
        if (step == 3'd7) begin
          // Exchange edge: keep the final code by the rule above and swap the roles.
          if (cur_role == 1'b0) begin
            reg2[cur]   <= kept;
            found2[cur] <= decided;
            agree2[cur] <= agreeing;
          end else begin
            reg1[cur]   <= kept;
            found1[cur] <= decided;
            agree1[cur] <= agreeing;
          end
          role[cur]     <= ~cur_role;
          rst_amp1[cur] <= ~cur_role;
          rst_amp2[cur] <= cur_role;
          cur   <= next;
          step  <= 3'd0;
          trial <= MID[7:0];
        end else begin
          rst_amp1[cur] <= cur_role;
          rst_amp2[cur] <= ~cur_role;
          step  <= step + 3'd1;
          trial <= decided | (8'h40 >> step);  // set the next bit down
        end
      end else begin
        sub <= sub + 2'd1;
        rst_amp1[cur] <= 1'b0;  // edge 3s+1 opens the reset; 3s+2 keeps it open
        rst_amp2[cur] <= 1'b0;
      end
    end

  // HANDOVER
  // The last sample of a phase (fall 23.5) fixes the final code, so the nulled amp takes the
  // code that it will keep, with D8 = 1, and closes as a follower of OUT: its output and
  // Miller charge reach the signal level before it drives OUT at the exchange edge. hold is
  // already the value that the exchange edge will see, so a handover always ends in an
  // exchange. The flops fall at 24.5; each is masked by its amp's SIG, which rises at 24 while
  // the flop is steady, so the gate has one input moving at a time and cannot glitch.
  wire last_sample = (step == 3'd7) && (sub == 2'd2) && !cur_hold;
  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      for (int p = 0; p < NPAIRS; p++) begin
        hand1[p] <= 1'b0;
        hand2[p] <= 1'b0;
      end
    end else begin
      for (int p = 0; p < NPAIRS; p++) begin
        hand1[p] <= last_sample && p == int'(cur) && (role[p] == 1'b1);
        hand2[p] <= last_sample && p == int'(cur) && (role[p] == 1'b0);
      end
    end

  // OUTPUTS
  // The resets come straight from flops. The codes pass a multiplexer of flops whose select
  // moves at an exchange or a turn; its glitches last picoseconds, far inside the level
  // shifters' edges, and a nulled amp is in reset at both.
  always_comb
    for (int p = 0; p < NPAIRS; p++) begin
      sig1[p]   = (role[p] == 1'b0);
      sig2[p]   = (role[p] == 1'b1);
      rst1[p]   = rst_amp1[p];
      rst2[p]   = rst_amp2[p];
      track1[p] = hand1[p] & ~sig1[p];
      track2[p] = hand2[p] & ~sig2[p];
      if (forced[p]) begin
        code1[p] = {1'b0, code_in};
        code2[p] = {1'b0, code_in};
      end else if (role[p] == 1'b0) begin
        code1[p] = reg1[p];
        code2[p] = hand2[p] ? kept
                 : (p == int'(cur) && !hold[p]) ? {1'b0, trial} : reg2[p];
      end else begin
        code1[p] = hand1[p] ? kept
                 : (p == int'(cur) && !hold[p]) ? {1'b0, trial} : reg1[p];
        code2[p] = reg2[p];
      end
    end
endmodule

`default_nettype wire
