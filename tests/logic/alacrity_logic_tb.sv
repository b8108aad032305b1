// Self-checking bench of the controller around the pair's real-number model, with its reset test.
`timescale 1ns / 1ps
`default_nettype none

module alacrity_logic_tb;
  localparam realtime CLOCK = 5000.0;  // 200 kHz
  localparam int PHASE = 24;           // clocks of a null phase
  localparam logic [8:0] MID = 9'h080;

  logic clk = 1'b0, rst_n = 1'b1, freeze = 1'b0, force_en = 1'b0;
  logic [7:0] code_in = 8'h3c;
  wire cmp, sig1, rst1, sig2, rst2, track1, track2;
  wire [8:0] code1, code2;

  alacrity_ctrl u_ctrl (
      .clk(clk), .rst_n(rst_n), .freeze(freeze), .force_en(force_en), .code_in(code_in),
      .cmp(cmp), .sig1(sig1), .rst1(rst1), .sig2(sig2), .rst2(rst2),
      .track1(track1), .track2(track2), .code1(code1), .code2(code2)
  );
  alacrity_pair u_pair (
      .sig1(sig1), .rst1(rst1), .sig2(sig2), .rst2(rst2),
      .code1(code1), .code2(code2), .cmp(cmp)
  );

  // second controller for the reset test, its comparator input never driven
  logic rst_x_n = 1'b1;
  logic cmp_x;
  wire sig1_x, rst1_x, sig2_x, rst2_x, track1_x, track2_x;
  wire [8:0] code1_x, code2_x;

  alacrity_ctrl u_ctrl_x (
      .clk(clk), .rst_n(rst_x_n), .freeze(1'b0), .force_en(1'b0), .code_in(code_in),
      .cmp(cmp_x), .sig1(sig1_x), .rst1(rst1_x), .sig2(sig2_x), .rst2(rst2_x),
      .track1(track1_x), .track2(track2_x), .code1(code1_x), .code2(code2_x)
  );

  // CLOCK, first rising edge at 2.5 us as in the decks
  initial begin
    #(CLOCK / 2);
    forever begin
      clk = 1'b1;
      #(CLOCK / 2);
      clk = 1'b0;
      #(CLOCK / 2);
    end
  end

  // FAILURES
  typedef enum int {
    ROLES, SIGNAL_RESET, SEQUENCE, NULL_RESET, SIGNAL_CODE, FORCED_CODE, FROZEN_CODE,
    TRACK, CONNECTION, HANDOVER_CODE, UNKNOWN, UNKNOWN_X, CHECKS
  } check_t;

  int failures = 0;
  bit failing[CHECKS];
  int evaluated[CHECKS];  // times each state check was judged
  int judged = 0;         // exchanges compared with the SAR reference
  int handovers = 0;      // exchanges compared with the code of their handover

  task automatic miss(input string reason);
    failures++;
    $display("FAIL at %.3f us: %s", $realtime / 1000.0, reason);
  endtask

  // A state check counts once when it starts to fail, and again only after it has held.
  task automatic judge(input check_t check, input bit ok, input string reason);
    evaluated[check]++;
    if (ok) failing[check] = 1'b0;
    else if (!failing[check]) begin
      failing[check] = 1'b1;
      miss(reason);
    end
  endtask

  // SAR REFERENCE
  // The comparator flips where the nulled amp's output, 1.5 clocks after the reset opens and
  // one comparator delay before the sample, crosses cmp_offset. A trial offset within 1 % of
  // that threshold is a tie that the model's 10 ns time step may decide either way, so a draw
  // with such a trial is counted as a failure of the bench, never judged.
  real threshold, margin;

  task automatic find_threshold();
    real tau, decay;
    tau = u_pair.gain / (2.0 * 3.14159265358979 * u_pair.ugb) * 1e9;  // ns
    decay = $exp(-(1.5 * CLOCK - u_pair.cmp_delay) / tau);
    threshold = u_pair.cmp_offset
        / (u_pair.gain * (1.0 - decay) + u_pair.gain / (1.0 + u_pair.gain) * decay);
    margin = 0.01 * (threshold < 0.0 ? -threshold : threshold) + 1e-12;
    $display("comparator threshold %.4f uV at the nulled amp's input, tie band %.4f uV",
             threshold * 1e6, margin * 1e6);
  endtask

  task automatic sar_code(input int amp, output logic [7:0] code, output bit tie,
                          output real closest);
    logic [7:0] trial;
    real offset, distance;
    code = 8'd0;
    closest = 1.0;
    for (int b = 7; b >= 0; b--) begin
      trial = code | (8'd1 << b);
      offset = u_pair.offset_of(amp, {1'b0, trial});
      distance = offset > threshold ? offset - threshold : threshold - offset;
      if (distance < closest) closest = distance;
      if (offset < threshold) code = trial;
    end
    tie = closest < margin;
  endtask

  // TIMING REFERENCE
  // The controller as it should be after each rising edge: rst_n and the pins through two
  // flops, a phase of 24 clocks from every release, RST closed on every third edge.
  logic [1:0] ref_release, ref_freeze, ref_force;
  int   ref_position;   // clocks of search in this phase
  bit   ref_role;       // 0: amp 1 signal, amp 2 null
  bit   ref_reset;      // follower reset of the nulled amp
  bit   ref_held;       // freeze or force held the search at this edge
  bit   ref_exchange;   // this edge ended a search
  int   ref_exchanges;
  logic [8:0] expected[1:2];  // each amp's register
  logic [7:0] ref_found[1:2]; // each amp's last search result
  int   ref_agreeing[1:2];    // searches in a row that found it
  int   agree;                // the controller's own AGREE, read at the start
  logic prev_sig1;
  logic [8:0] frozen_code;
  bit   frozen;
  bit   ref_track[1:2];       // amp k follows OUT ahead of the exchange
  bit   in_handover[1:2];     // track seen high since the last rising edge
  logic [8:0] handover_code[1:2], handover_signal[1:2];  // amp k's and the signal amp's codes then
  realtime last_rise = -1.0;
  bit   watching = 1'b0;      // from the first assertion of rst_n

  task automatic ref_clear();
    ref_release = 2'b00;
    ref_freeze = 2'b00;
    ref_force = 2'b00;
    ref_position = 0;
    ref_role = 1'b0;
    ref_reset = 1'b1;
    ref_held = 1'b0;
    ref_exchange = 1'b0;
    expected[1] = MID;
    expected[2] = MID;
    ref_found[1] = MID[7:0];
    ref_found[2] = MID[7:0];
    ref_agreeing[1] = 0;
    ref_agreeing[2] = 0;
    prev_sig1 = 1'b1;
    frozen = 1'b0;
    ref_track[1] = 1'b0;
    ref_track[2] = 1'b0;
    in_handover[1] = 1'b0;
    in_handover[2] = 1'b0;
  endtask

  initial ref_clear();
  always @(negedge rst_n) ref_clear();

  always @(posedge clk) begin
    last_rise = $realtime;
    ref_exchange = 1'b0;
    ref_held = 1'b0;
    ref_track[1] = 1'b0;
    ref_track[2] = 1'b0;
    if (rst_n && !ref_release[1]) begin
      ref_release = {ref_release[0], 1'b1};
      ref_position = 0;
      ref_reset = 1'b1;
    end else if (rst_n) begin
      ref_held = ref_freeze[1] | ref_force[1];
      ref_freeze = {ref_freeze[0], freeze};
      ref_force = {ref_force[0], force_en};
      if (ref_held) begin
        ref_position = 0;
        ref_reset = 1'b1;
      end else begin
        ref_position++;
        ref_reset = (ref_position % 3 == 0);
        if (ref_position == PHASE) begin
          ref_exchange = 1'b1;
          ref_exchanges++;
          ref_role = ~ref_role;
          ref_position = 0;
        end
      end
    end
  end

  // The fall after clock 23 takes the last sample of a complete search; with hold low there,
  // the nulled amp follows OUT up to the exchange edge.
  always @(negedge clk)
    if (rst_n && ref_release[1] && ref_position == PHASE - 1 && !(ref_freeze[1] | ref_force[1]))
      ref_track[ref_role ? 1 : 2] = 1'b1;

  // LAST-BIT REFERENCE
  // Each amp keeps the code of its last search and how many searches in a row found it; a move
  // of its register by one LSB waits for AGREE of them, any other result is kept at once, and
  // so is the first search after reset (D8 still 0).

  function automatic logic [8:0] rule_kept(input int amp, input logic [7:0] best);
    logic [8:0] held;
    int agreeing, distance;
    held = expected[amp];
    agreeing = best != ref_found[amp] ? 1 : ref_agreeing[amp] < agree ? ref_agreeing[amp] + 1 : agree;
    distance = int'(best) - int'(held[7:0]);
    ref_found[amp] = best;
    ref_agreeing[amp] = agreeing;
    if (held[8] === 1'b1 && (distance == 1 || distance == -1) && agreeing != agree) return held;
    return {1'b1, best};
  endfunction

  // CHECKS
  function automatic string outputs_text();
    return $sformatf({"sig1 %b rst1 %b track1 %b sig2 %b rst2 %b track2 %b ",
                      "code1 %0d D8 %b code2 %0d D8 %b"}, sig1, rst1, track1, sig2, rst2, track2,
                     code1[7:0], code1[8], code2[7:0], code2[8]);
  endfunction

  function automatic string shown_text(input int amp, input logic [8:0] shown,
                                       input logic [8:0] held);
    string what;
    if (shown === {1'b0, code_in}) what = "code_in";
    else if (shown[8] === 1'b0 && shown !== MID) what = "a partial trial";
    else what = "not its register";
    return $sformatf("amp %0d in the signal role shows %0d D8 %b (%s), its register %0d D8 %b",
                     amp, shown[7:0], shown[8], what, held[7:0], held[8]);
  endfunction

  // $isunknown of a concatenation reads 1 in Icarus 13 even when every bit is known
  function automatic bit unknown(input logic [31:0] value);
    return (^value) === 1'bx;
  endfunction

  task automatic check_known();
    judge(UNKNOWN, !unknown({sig1, rst1, sig2, rst2, track1, track2, code1, code2}),
          {"output unknown: ", outputs_text()});
  endtask

  task automatic check_forced();
    judge(FORCED_CODE, code1 === {1'b0, code_in} && code2 === {1'b0, code_in},
          $sformatf("force: code_in %0d, %s", code_in, outputs_text()));
  endtask

  task automatic check_roles();
    judge(ROLES, (sig1 ^ sig2) === 1'b1,
          {"not exactly one amp in the signal role: ", outputs_text()});
    judge(SIGNAL_RESET, !(sig1 === 1'b1 && rst1 !== 1'b0) && !(sig2 === 1'b1 && rst2 !== 1'b0),
          {"rst of the amp in the signal role not low: ", outputs_text()});
  endtask

  // HANDOVER
  // track_k must follow the reference, never with rst_k or sig_k, never on both amps. While it
  // is high, amp k shows one code with D8 = 1 and the signal amp's code stands still.
  task automatic check_handover();
    logic [8:0] own, other;
    string state;
    state = rst_n !== 1'b1 ? "reset" : ref_freeze[1] | ref_force[1] ? "hold" : "running";
    judge(TRACK, track1 === ref_track[1] && track2 === ref_track[2],
          $sformatf("track1 %b track2 %b, expected %b %b at clock %0d of the phase (%s): %s",
                    track1, track2, ref_track[1], ref_track[2], ref_position, state,
                    outputs_text()));
    judge(CONNECTION, !(track1 === 1'b1 && (sig1 !== 1'b0 || rst1 !== 1'b0))
                      && !(track2 === 1'b1 && (sig2 !== 1'b0 || rst2 !== 1'b0))
                      && !(track1 === 1'b1 && track2 === 1'b1),
          {"an amp half-connected: ", outputs_text()});

    for (int amp = 1; amp <= 2; amp++) begin
      if ((amp == 1 ? track1 : track2) !== 1'b1) continue;
      own = amp == 1 ? code1 : code2;
      other = amp == 1 ? code2 : code1;
      if (!in_handover[amp]) begin
        in_handover[amp] = 1'b1;
        handover_code[amp] = own;
        handover_signal[amp] = other;
      end
      judge(HANDOVER_CODE, own[8] === 1'b1 && own === handover_code[amp]
                           && other === handover_signal[amp],
            $sformatf({"amp %0d in its handover shows %0d D8 %b (from %0d D8 %b), ",
                       "the signal amp %0d D8 %b (from %0d D8 %b)"},
                      amp, own[7:0], own[8], handover_code[amp][7:0], handover_code[amp][8],
                      other[7:0], other[8], handover_signal[amp][7:0], handover_signal[amp][8]));
    end
  endtask

  task automatic check_edge();
    int signal, nulled;
    logic [8:0] signal_code, null_code;
    logic null_reset;
    logic [7:0] best;
    logic [8:0] carried, kept;
    bit tie, in_step;
    real closest;

    check_known();
    check_roles();
    check_handover();
    if ((sig1 ^ sig2) !== 1'b1) return;
    signal = sig1 ? 1 : 2;
    nulled = 3 - signal;
    signal_code = sig1 ? code1 : code2;
    null_code = sig1 ? code2 : code1;
    null_reset = sig1 ? rst2 : rst1;

    // exchanges
    in_step = (sig1 === !ref_role);
    if (in_step) judge(SEQUENCE, 1'b1, "");
    else if (sig1 !== prev_sig1)
      judge(SEQUENCE, 1'b0, $sformatf("exchange after %0d clocks of search, a search takes %0d",
                                      ref_position, PHASE));
    else if (ref_exchange)
      judge(SEQUENCE, 1'b0, $sformatf("no exchange at the end of a %0d-clock search", PHASE));
    else judge(SEQUENCE, 1'b0, $sformatf("amp %0d in the signal role, expected amp %0d",
                                         signal, ref_role ? 2 : 1));

    if (ref_exchange && in_step) begin
      sar_code(signal, best, tie, closest);
      if (tie) begin
        miss($sformatf("amp %0d: a trial within the tie band, the draw cannot be judged", signal));
        expected[signal] = signal_code;
        ref_found[signal] = signal == 1 ? u_ctrl.found1[0] : u_ctrl.found2[0];
        ref_agreeing[signal] = signal == 1 ? u_ctrl.agree1[0] : u_ctrl.agree2[0];
      end else if (ref_force[1]) begin
        expected[signal] = rule_kept(signal, best);  // judged when force ends
      end else begin
        judged++;
        kept = rule_kept(signal, best);
        if (signal_code !== kept)
          miss($sformatf({"amp %0d ended its null phase on %0d D8 %b, the reference on %0d D8 %b ",
                          "(SAR %0d, found %0d times in a row)"}, signal, signal_code[7:0],
                         signal_code[8], kept[7:0], kept[8], best, ref_agreeing[signal]));
        expected[signal] = signal_code;
      end
      if (!(ref_freeze[1] | ref_force[1]) && (null_code !== MID || null_reset !== 1'b1))
        miss($sformatf("amp %0d entered null at %0d D8 %b with rst %b, expected 128 D8 0, rst 1",
                       nulled, null_code[7:0], null_code[8], null_reset));
    end

    // The amp that takes the signal role must have followed OUT since the fall before, on the
    // code that it now carries (under force, the register that force hides).
    if (sig1 !== prev_sig1) begin
      carried = ref_force[1] ? expected[signal] : signal_code;
      if (!in_handover[signal])
        miss($sformatf("amp %0d took the signal role without a handover", signal));
      else begin
        handovers++;
        if (handover_code[signal] !== carried)
          miss($sformatf("amp %0d followed OUT on %0d D8 %b and took the signal role on %0d D8 %b",
                         signal, handover_code[signal][7:0], handover_code[signal][8],
                         carried[7:0], carried[8]));
      end
    end
    for (int amp = 1; amp <= 2; amp++)
      if (in_handover[amp] && !(sig1 !== prev_sig1 && amp == signal))
        miss($sformatf("amp %0d followed OUT and did not take the signal role at the edge", amp));
    in_handover[1] = 1'b0;
    in_handover[2] = 1'b0;
    prev_sig1 = sig1;

    if (in_step) begin
      if (ref_held)
        judge(NULL_RESET, null_reset === 1'b1,
              $sformatf("amp %0d nulled, rst%0d low while freeze or force holds", nulled, nulled));
      else
        judge(NULL_RESET, null_reset === ref_reset,
              $sformatf("rst%0d %b at clock %0d of the phase, expected %b", nulled, null_reset,
                        ref_position, ref_reset));
    end

    // codes
    if (ref_force[1]) begin
      check_forced();
      frozen = 1'b0;
    end else begin
      judge(SIGNAL_CODE, signal_code === expected[signal],
            shown_text(signal, signal_code, expected[signal]));
      if (ref_freeze[1]) begin
        if (!frozen) frozen_code = null_code;
        frozen = 1'b1;
        judge(FROZEN_CODE, null_code === frozen_code,
              $sformatf("amp %0d code moved from %0d D8 %b to %0d D8 %b while frozen", nulled,
                        frozen_code[7:0], frozen_code[8], null_code[7:0], null_code[8]));
      end else frozen = 1'b0;
    end
  endtask

  always @(posedge clk)
    if (watching) begin
      #1;
      check_edge();
    end

  // between edges
  always @(code_in)
    if (watching) begin
      #1;
      if (ref_force[1]) check_forced();
    end

  always @(negedge clk)
    if (watching) begin
      #1;
      check_handover();
    end

  // Output moves away from a rising edge (the handover's fall, rst_n) must keep the signal
  // amp's register. Those at a rising edge are judged by check_edge.
  always @(sig1, rst1, sig2, rst2, track1, track2, code1, code2)
    if (watching) begin
      #0.001;
      check_known();
      check_roles();
      check_handover();
      if ($realtime - last_rise > 0.5 && !ref_force[1] && (sig1 ^ sig2) === 1'b1)
        judge(SIGNAL_CODE, (sig1 ? code1 : code2) === expected[sig1 ? 1 : 2],
              shown_text(sig1 ? 1 : 2, sig1 ? code1 : code2, expected[sig1 ? 1 : 2]));
    end

  // STIMULUS
  function automatic bit at_reset_state();
    return sig1 === 1'b1 && sig2 === 1'b0 && rst1 === 1'b0 && rst2 === 1'b1
        && track1 === 1'b0 && track2 === 1'b0 && code1 === MID && code2 === MID;
  endfunction

  // Asserts rst_n now, keeps it low over some rising edges and releases it lead ns ahead of a
  // rising edge. The reset state must come at once and stay; the release must land on the
  // second rising edge, so the third opens the nulled amp's reset.
  task automatic reset_pulse(input int clocks, input realtime lead);
    rst_n = 1'b0;
    watching = 1'b1;
    #0.001;
    if (!at_reset_state()) miss({"reset did not act at once: ", outputs_text()});
    repeat (clocks) begin
      @(posedge clk);
      #1;
      if (!at_reset_state()) miss({"reset state lost while rst_n is low: ", outputs_text()});
    end
    #(CLOCK - 1.0 - lead);
    rst_n = 1'b1;
    for (int count = 1; count <= 3; count++) begin
      @(posedge clk);
      #1;
      if (count < 3 && !at_reset_state())
        miss($sformatf("reset released on rising edge %0d after rst_n rose, not the second: %s",
                       count, outputs_text()));
      if (count == 3 && rst2 !== 1'b0)
        miss({"reset not released on the second rising edge after rst_n rose: ", outputs_text()});
    end
  endtask

  // Returns just after the rising edge that leaves the search at the given clock of its phase.
  task automatic wait_position(input int position);
    for (int count = 0; count <= 2 * PHASE; count++) begin
      @(posedge clk);
      #1;
      if (!ref_held && ref_position == position) return;
    end
    miss($sformatf("the stimulus never found clock %0d of a phase", position));
  endtask

  task automatic wait_exchanges(input int count);
    int target;
    target = ref_exchanges + count;
    for (int clocks = 0; clocks < (count + 2) * PHASE; clocks++) begin
      @(posedge clk);
      #1;
      if (ref_exchanges >= target) return;
    end
    miss($sformatf("the stimulus waited for %0d exchanges in vain", count));
  endtask

  // Returns just after the rising edge that leaves the given amp nulled at the given clock.
  task automatic wait_null(input int amp, input int position);
    for (int count = 0; count <= 3 * PHASE; count++) begin
      @(posedge clk);
      #1;
      if (!ref_held && ref_position == position && ref_role == (amp == 1)) return;
    end
    miss($sformatf("the stimulus never found amp %0d nulled at clock %0d", amp, position));
  endtask

  // Null phases of one offset draw, from a reset in mid-phase that moves from draw to draw.
  task automatic run_draw(input int index, input real vos1, input real vos2);
    logic [7:0] code1_best, code2_best;
    bit tie1, tie2;  // counted at the exchange
    real closest1, closest2;
    wait_null(index % 2 + 1, (7 * index) % PHASE);
    #(index % 2 ? 1700.0 : 3700.0);
    u_pair.vos_mid[1] = vos1;
    u_pair.vos_mid[2] = vos2;
    sar_code(1, code1_best, tie1, closest1);
    sar_code(2, code2_best, tie2, closest2);
    $display("draw %0d: amp 1 at %+.4f mV expects code %0d, amp 2 at %+.4f mV code %0d", index,
             vos1 * 1e3, code1_best, vos2 * 1e3, code2_best);
    $display("draw %0d: closest trials %.2f uV and %.2f uV from the threshold", index,
             closest1 * 1e6, closest2 * 1e6);
    reset_pulse(2, 500.0);
    wait_exchanges(2);
  endtask

  // BOUNDARY SEQUENCE
  // Amp 2's offset is moved while it carries the signal, so that each of its searches finds
  // the next code of a sequence around a boundary: a dither between two codes, a one-LSB move
  // that holds with freeze and then force across it, a two-LSB move, and a one-LSB move that
  // one search against it restarts. Amp 1 stays at one code.
  int boundary_searches = 0;

  task automatic place(input int amp, input logic [7:0] code);
    real low, high;
    low = u_pair.offset_of(amp, {1'b0, code}) - u_pair.vos_mid[amp];
    high = u_pair.offset_of(amp, {1'b0, code + 8'd1}) - u_pair.vos_mid[amp];
    u_pair.vos_mid[amp] = threshold - (low + high) / 2.0;
  endtask

  // the next search of amp 2 finds the code; returns after the exchange that ends it
  task automatic search_for(input logic [7:0] code);
    if (sig2 !== 1'b1) @(posedge sig2);
    #1;
    place(2, code);
    @(negedge sig2);
    @(posedge sig2);
    #2;
    boundary_searches++;
  endtask

  task automatic expect_code(input logic [8:0] code, input string when);
    if (code2 !== code)
      miss($sformatf("boundary sequence, %s: amp 2 keeps %0d D8 %b, expected %0d D8 %b", when,
                     code2[7:0], code2[8], code[7:0], code[8]));
  endtask

  task automatic boundary_sequence();
    place(1, 8'd150);
    place(2, 8'd100);
    wait_null(2, 4);
    #1700;
    reset_pulse(2, 500.0);

    // the first search from reset is kept at once, then a dither is not
    search_for(8'd100);
    expect_code(9'h164, "first search");
    for (int i = 0; i < 6; i++) search_for(i % 2 ? 8'd100 : 8'd101);
    expect_code(9'h164, "after a dither between 100 and 101");

    // a true one-LSB move, held across freeze and then force, kept on its AGREE-th search
    for (int i = 1; i < agree; i++) begin
      search_for(8'd101);
      if (i == agree / 3) begin
        wait_position(5);
        #1200 freeze = 1'b1;
        repeat (2 * PHASE) @(posedge clk);
        #1200 freeze = 1'b0;
      end
      if (i == 2 * agree / 3) begin
        wait_position(11);
        #1200 code_in = 8'd101;
        force_en = 1'b1;
        repeat (PHASE + 7) @(posedge clk);
        #1200 force_en = 1'b0;
      end
    end
    expect_code(9'h164, $sformatf("after %0d searches at 101", agree - 1));
    search_for(8'd101);
    expect_code(9'h165, $sformatf("after %0d searches at 101", agree));

    // two LSB at once; one LSB back, broken by one search against it
    search_for(8'd103);
    expect_code(9'h167, "after a move of two LSB");
    for (int i = 1; i < agree; i++) search_for(8'd102);
    search_for(8'd103);
    search_for(8'd102);
    expect_code(9'h167, "after a run of 102 broken by 103");
  endtask

  // freeze or force asserted at each clock of a phase, released at each clock of the phase grid
  task automatic pin_trials(input bit use_force);
    int release_position, clocks;
    for (int position = 0; position < PHASE; position++) begin
      release_position = (7 * position + 11) % PHASE;
      clocks = (release_position - position + PHASE) % PHASE + 3;
      wait_position(position);
      #1200;
      if (use_force) begin
        code_in = 8'd17 + 8'd9 * position[7:0];
        force_en = 1'b1;
      end else freeze = 1'b1;
      repeat (clocks / 2) @(posedge clk);
      if (use_force) begin
        #2000;
        code_in = ~code_in;
      end
      repeat (clocks - clocks / 2) @(posedge clk);
      #1200;
      force_en = 1'b0;
      freeze = 1'b0;
      wait_exchanges(1);
    end
  endtask

  // freeze, force or rst_n asserted in every half clock of a phase with either amp nulled, and
  // released in every half clock of the phase grid after 0.5 to 23.5 clocks. Each assertion
  // lands 0.1 us after the edge that starts its half clock or 0.1 us before the next, so the
  // handover's half clock and the exchange edge are met from both sides.
  typedef enum int {FREEZE_PIN, FORCE_PIN, RESET_PIN} pin_t;
  int half_trials[3];

  task automatic half_clock_trials(input pin_t pin);
    int halves;
    realtime offset;
    for (int amp = 1; amp <= 2; amp++)
      for (int half = 0; half < 2 * PHASE; half++) begin
        halves = (6 * half + 3 * (amp - 1)) % (2 * PHASE) + 1;
        offset = (half + amp) % 2 ? CLOCK / 2 - 100.0 : 100.0;

        // the rising edge that leaves the amp nulled at this clock, an exchange for clock 0
        for (int count = 0; count <= 3 * PHASE; count++) begin
          @(posedge clk);
          #1;
          if (!ref_held && ref_position == half / 2 && ref_role == (amp == 1)
              && (half > 1 || ref_exchange))
            break;
          if (count == 3 * PHASE)
            miss($sformatf("the stimulus never found amp %0d nulled at half clock %0d", amp, half));
        end
        #((half % 2) * CLOCK / 2 + offset - 1.0);

        case (pin)
          FREEZE_PIN: freeze = 1'b1;
          FORCE_PIN: begin
            code_in = 8'd23 + 8'd5 * half[7:0] + 8'd101 * amp[7:0];
            force_en = 1'b1;
          end
          RESET_PIN: begin
            rst_n = 1'b0;
            #0.001;
            if (!at_reset_state()) miss({"reset did not act at once: ", outputs_text()});
          end
        endcase
        #(halves / 2 * CLOCK / 2);
        if (pin == FORCE_PIN) code_in = ~code_in;
        #((halves - halves / 2) * CLOCK / 2);
        if (pin == RESET_PIN && !at_reset_state())
          miss({"reset state lost while rst_n is low: ", outputs_text()});
        freeze = 1'b0;
        force_en = 1'b0;
        rst_n = 1'b1;
        half_trials[pin]++;
      end
    wait_exchanges(2);
  endtask

  // RESET TEST WITH CMP UNKNOWN
  // Every output must be known from the assertion of rst_n up to the first read of cmp, on the
  // fifth rising edge after rst_n rises. From there the nulled amp's code carries the unknown
  // decision, as a SAR must, so only sig1, rst1, sig2, rst2, track1 and track2 are watched for
  // three phases, each of which must end in a handover.
  bit watch_codes_x = 1'b0, watch_controls_x = 1'b0, noted_x = 1'b0;
  int handovers_x = 0;

  always @(posedge track1_x, posedge track2_x)
    if (watch_controls_x) handovers_x++;

  always @(sig1_x, rst1_x, sig2_x, rst2_x, track1_x, track2_x, code1_x, code2_x)
    if (watch_controls_x) begin
      #0.001;
      check_known_x();
    end

  task automatic check_known_x();
    judge(UNKNOWN_X, !unknown({sig1_x, rst1_x, sig2_x, rst2_x, track1_x, track2_x})
                     && !(watch_codes_x && unknown({code1_x, code2_x})),
          $sformatf({"unknown output with cmp x: sig1 %b rst1 %b sig2 %b rst2 %b ",
                     "track1 %b track2 %b code1 %b code2 %b"}, sig1_x, rst1_x, sig2_x, rst2_x,
                    track1_x, track2_x, code1_x, code2_x));
    if (!watch_codes_x && !noted_x && unknown({code1_x, code2_x})) begin
      noted_x = 1'b1;
      $display("controller with cmp unknown: code2 %b from %.3f us, the first read of cmp",
               code2_x, $realtime / 1000.0);
    end
  endtask

  function automatic bit at_reset_state_x();
    return sig1_x === 1'b1 && sig2_x === 1'b0 && rst1_x === 1'b0 && rst2_x === 1'b1
        && track1_x === 1'b0 && track2_x === 1'b0 && code1_x === MID && code2_x === MID;
  endfunction

  task automatic unknown_comparator();
    #800;
    rst_x_n = 1'b0;
    watch_codes_x = 1'b1;
    watch_controls_x = 1'b1;
    #0.001;
    check_known_x();
    if (!at_reset_state_x()) miss("controller with cmp unknown: reset did not act at once");
    repeat (2) @(posedge clk);
    #(CLOCK - 500.0);
    rst_x_n = 1'b1;
    for (int count = 1; count <= 3 * PHASE + 2; count++) begin
      @(posedge clk);
      #1;
      check_known_x();
      if (count <= 2 && !at_reset_state_x())
        miss($sformatf("controller with cmp unknown: reset released on rising edge %0d", count));
      if (count == 3 && rst2_x !== 1'b0)
        miss("controller with cmp unknown: reset not released on the second rising edge");
      if (count == 4) watch_codes_x = 1'b0;
    end
    watch_controls_x = 1'b0;
    if (handovers_x != 3)
      miss($sformatf("controller with cmp unknown: %0d handovers in three phases", handovers_x));
  endtask

  // RUN
  // +params=FILE  block figures and trim table of the pair
  string params;
  localparam int DRAWS = 12;
  real draws[DRAWS][2];  // (vos_mid1, vos_mid2), V

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params=FILE");
    u_pair.load_parameters(params);
    find_threshold();
    agree = u_ctrl.AGREE;

    // trimmable offsets of both signs and sizes, near both ends and beyond them
    draws = '{'{0.85e-3, -1.42e-3}, '{0.0, 2.5e-6}, '{1.2e-6, 1.0e-6}, '{4.37e-3, -6.81e-3},
              '{-9.64e-3, 12.25e-3}, '{18.71e-3, -15.33e-3}, '{-18.9e-3, 23.9e-3},
              '{26.0e-3, -21.0e-3}, '{-30.0e-3, 45.0e-3}, '{0.17e-3, -0.23e-3},
              '{-2.2e-3, 1.6e-3}, '{3.1e-3, -5.4e-3}};
    u_pair.vos_mid[1] = draws[0][0];
    u_pair.vos_mid[2] = draws[0][1];

    fork
      unknown_comparator();
      begin
        // reset from power-up, released 0.5 us ahead of an edge, then once just after one
        #1300;
        reset_pulse(2, 500.0);
        wait_exchanges(2);
        wait_position(9);
        #1700;
        reset_pulse(3, CLOCK - 100.0);
        wait_exchanges(3);

        // search results over the offset draws, then freeze and force at every clock of a phase
        for (int i = 0; i < DRAWS; i++) run_draw(i + 1, draws[i][0], draws[i][1]);
        boundary_sequence();
        pin_trials(1'b0);
        pin_trials(1'b1);
        half_clock_trials(FREEZE_PIN);
        half_clock_trials(FORCE_PIN);
        half_clock_trials(RESET_PIN);

        // force inside a freeze, and freeze inside a force
        wait_position(13);
        #1200 freeze = 1'b1;
        repeat (5) @(posedge clk);
        #1200 force_en = 1'b1;
        repeat (6) @(posedge clk);
        #1200 force_en = 1'b0;
        repeat (4) @(posedge clk);
        #1200 freeze = 1'b0;
        wait_exchanges(1);
        wait_position(20);
        #1200 force_en = 1'b1;
        repeat (4) @(posedge clk);
        #1200 freeze = 1'b1;
        repeat (3) @(posedge clk);
        #1200 freeze = 1'b0;
        repeat (5) @(posedge clk);
        #1200 force_en = 1'b0;
        wait_exchanges(2);

        // reset in mid-phase in either role, and under force
        wait_null(1, 5);
        #1700;
        reset_pulse(3, 500.0);
        wait_exchanges(1);
        wait_null(2, 17);
        #3700;
        reset_pulse(1, 500.0);
        wait_exchanges(2);
        wait_null(1, 2);
        #1200 force_en = 1'b1;
        repeat (5) @(posedge clk);
        #500;
        rst_n = 1'b0;
        #0.001;
        if (!at_reset_state()) miss({"reset under force did not act at once: ", outputs_text()});
        @(posedge clk);
        #1200 force_en = 1'b0;
        @(posedge clk);
        #1;
        reset_pulse(1, 500.0);
        wait_exchanges(2);
      end
    join

    $display("%0d exchanges compared with the SAR reference over %0d draws", judged, DRAWS);
    $display("%0d exchanges compared with the code of their handover", handovers);
    $display("%0d searches of amp 2 in the boundary sequence, AGREE = %0d", boundary_searches, agree);
    $display("half-clock trials: %0d freeze, %0d force, %0d rst_n", half_trials[FREEZE_PIN],
             half_trials[FORCE_PIN], half_trials[RESET_PIN]);
    $display("state checks judged: track %0d, connection %0d, handover code %0d, signal code %0d",
             evaluated[TRACK], evaluated[CONNECTION], evaluated[HANDOVER_CODE],
             evaluated[SIGNAL_CODE]);
    $display("%0d handovers with cmp unknown", handovers_x);
    $display("failures = %0d", failures);
    $finish;
  end

  // a stimulus that hangs ends the run as a failure
  initial begin
    #100e6;
    miss("the bench did not finish in 100 ms of simulated time");
    $display("failures = %0d", failures);
    $finish;
  end
endmodule

`default_nettype wire
