// Self-checking bench of one controller serving four pairs, each around its own model of the pair.
`timescale 1ns / 1ps
`default_nettype none

module alacrity_pairs_tb;
  localparam int NPAIRS = 4;
  localparam int AGREE = 24;
  localparam realtime CLOCK = 5000.0;  // 200 kHz
  localparam int PHASE = 24;           // clocks of a null phase
  localparam logic [8:0] MID = 9'h080;

  logic clk = 1'b0, rst_n = 1'b1;
  logic [NPAIRS-1:0] freeze = '0, force_en = '0;
  logic [7:0] code_in = 8'h3c;
  wire [NPAIRS-1:0] cmp, sig1, rst1, sig2, rst2, track1, track2;
  wire [NPAIRS-1:0][8:0] code1, code2;

  alacrity_ctrl #(.NPAIRS(NPAIRS), .AGREE(AGREE)) u_ctrl (
      .clk(clk), .rst_n(rst_n), .freeze(freeze), .force_en(force_en), .code_in(code_in),
      .cmp(cmp), .sig1(sig1), .rst1(rst1), .sig2(sig2), .rst2(rst2),
      .track1(track1), .track2(track2), .code1(code1), .code2(code2)
  );

  for (genvar p = 0; p < NPAIRS; p++) begin : g_pair
    alacrity_pair u_pair (
        .sig1(sig1[p]), .rst1(rst1[p]), .sig2(sig2[p]), .rst2(rst2[p]),
        .code1(code1[p]), .code2(code2[p]), .cmp(cmp[p])
    );
  end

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

  // THE FOUR MODELS
  task automatic load_models(input string path);
    g_pair[0].u_pair.load_parameters(path);
    g_pair[1].u_pair.load_parameters(path);
    g_pair[2].u_pair.load_parameters(path);
    g_pair[3].u_pair.load_parameters(path);
  endtask

  task automatic set_offsets(input int pair, input real vos1, input real vos2);
    case (pair)
      0: begin g_pair[0].u_pair.vos_mid[1] = vos1; g_pair[0].u_pair.vos_mid[2] = vos2; end
      1: begin g_pair[1].u_pair.vos_mid[1] = vos1; g_pair[1].u_pair.vos_mid[2] = vos2; end
      2: begin g_pair[2].u_pair.vos_mid[1] = vos1; g_pair[2].u_pair.vos_mid[2] = vos2; end
      3: begin g_pair[3].u_pair.vos_mid[1] = vos1; g_pair[3].u_pair.vos_mid[2] = vos2; end
      default: $fatal(1, "no pair %0d", pair);
    endcase
  endtask

  function automatic real offset_of(input int pair, input int amp, input logic [8:0] code);
    case (pair)
      0: return g_pair[0].u_pair.offset_of(amp, code);
      1: return g_pair[1].u_pair.offset_of(amp, code);
      2: return g_pair[2].u_pair.offset_of(amp, code);
      3: return g_pair[3].u_pair.offset_of(amp, code);
      default: return 0.0;
    endcase
  endfunction

  // FAILURES
  typedef enum int {
    ROLES, SIGNAL_RESET, NULL_RESET, TRACK, SIGNAL_CODE, NULL_CODE, FORCED_CODE, CHECKS
  } check_t;

  int failures = 0;
  bit failing[CHECKS][NPAIRS];
  int evaluated[CHECKS];  // times each state check was judged

  task automatic miss(input string reason);
    failures++;
    $display("FAIL at %.3f us: %s", $realtime / 1000.0, reason);
  endtask

  // A state check counts once for a pair when it starts to fail, and again only after it has held.
  task automatic judge(input check_t check, input int pair, input bit ok, input string reason);
    evaluated[check]++;
    if (ok) failing[check][pair] = 1'b0;
    else if (!failing[check][pair]) begin
      failing[check][pair] = 1'b1;
      miss($sformatf("pair %0d: %s", pair, reason));
    end
  endtask

  // SAR REFERENCE
  // The same threshold and tie band as the single-pair bench: the comparator flips where the
  // nulled amp's output, 1.5 clocks after the reset opens and one comparator delay before the
  // sample, crosses cmp_offset. A search with a trial within 1 % of it is counted as a failure
  // of the bench and its codes are not judged.
  real threshold, margin;

  task automatic find_threshold();
    real tau, decay, gain, ugb, offset, delay;
    gain = g_pair[0].u_pair.gain;
    ugb = g_pair[0].u_pair.ugb;
    offset = g_pair[0].u_pair.cmp_offset;
    delay = g_pair[0].u_pair.cmp_delay;
    tau = gain / (2.0 * 3.14159265358979 * ugb) * 1e9;  // ns
    decay = $exp(-(1.5 * CLOCK - delay) / tau);
    threshold = offset / (gain * (1.0 - decay) + gain / (1.0 + gain) * decay);
    margin = 0.01 * (threshold < 0.0 ? -threshold : threshold) + 1e-12;
    $display("comparator threshold %.4f uV at the nulled amp's input, tie band %.4f uV",
             threshold * 1e6, margin * 1e6);
  endtask

  task automatic sar_code(input int pair, input int amp, output logic [7:0] code, output bit tie,
                          output real closest);
    logic [7:0] trial;
    real offset, distance;
    code = 8'd0;
    closest = 1.0;
    for (int b = 7; b >= 0; b--) begin
      trial = code | (8'd1 << b);
      offset = offset_of(pair, amp, {1'b0, trial});
      distance = offset > threshold ? offset - threshold : threshold - offset;
      if (distance < closest) closest = distance;
      if (offset < threshold) code = trial;
    end
    tie = closest < margin;
  endtask

  // TIMING REFERENCE
  // The controller as it should be after each edge: rst_n and each pair's pins through two
  // flops, one phase of 24 clocks for the pair whose turn it is, the turn passed on at once by
  // a held pair, every other nulled amp in reset on its register.
  logic [1:0] ref_release;
  logic [1:0] ref_freeze[NPAIRS], ref_force[NPAIRS];
  int   ref_cur;                     // the pair whose turn it is
  int   ref_position;                // clocks of its search
  bit   ref_role[NPAIRS];            // 0: amp 1 signal, amp 2 null
  bit   ref_null_reset[NPAIRS];      // follower reset of each pair's nulled amp
  bit   ref_hand[NPAIRS][1:2];       // amp k of the pair follows OUT (falling edge to falling edge)
  logic [8:0] ref_code[NPAIRS][1:2];   // each amp's register
  logic [7:0] ref_found[NPAIRS][1:2];  // each amp's last search result
  int   ref_agree[NPAIRS][1:2];        // searches in a row that found it
  logic [7:0] ref_best;              // the SAR reference of the current search
  bit   ref_tie;
  logic [8:0] ref_kept;              // the code that the current search keeps
  int   ref_agreeing;
  bit   ref_exchange[NPAIRS];        // this edge ended the pair's search
  bit   ref_exchange_tie[NPAIRS];    // ... and that search had a tie
  logic [7:0] ref_exchange_best[NPAIRS];
  logic [8:0] ref_exchange_old[NPAIRS];  // the register before the exchange
  int   ref_exchanges[NPAIRS];
  int   ref_parks[NPAIRS];           // turns passed on by a held pair
  bit   ref_parked;                  // this edge passed a turn on
  realtime last_rise = -1.0;
  bit   watching = 1'b0;             // from the first assertion of rst_n

  function automatic bit ref_hold(input int pair);
    return ref_freeze[pair][1] | ref_force[pair][1];
  endfunction

  function automatic int null_amp(input int pair);
    return ref_role[pair] ? 1 : 2;
  endfunction

  // The agreement rule: a one-LSB move waits for AGREE searches in a row that found the same
  // code; the first search after reset and every other result are kept at once.
  task automatic keep_rule(input int pair, input int amp, input logic [7:0] found,
                           output logic [8:0] kept, output int agreeing);
    logic [8:0] held;
    int move;
    held = ref_code[pair][amp];
    if (found != ref_found[pair][amp]) agreeing = 1;
    else agreeing = ref_agree[pair][amp] >= AGREE ? AGREE : ref_agree[pair][amp] + 1;
    move = int'(found) - int'(held[7:0]);
    kept = (held[8] && (move == 1 || move == -1) && agreeing != AGREE) ? held : {1'b1, found};
  endtask

  function automatic bit one_lsb_held(input int pair, input int amp);
    int move;
    move = int'(ref_found[pair][amp]) - int'(ref_code[pair][amp][7:0]);
    return ref_code[pair][amp][8] && (move == 1 || move == -1);
  endfunction

  task automatic ref_search();
    real closest;
    sar_code(ref_cur, null_amp(ref_cur), ref_best, ref_tie, closest);
    keep_rule(ref_cur, null_amp(ref_cur), ref_best, ref_kept, ref_agreeing);
  endtask

  function automatic logic [7:0] ref_trial();
    int step;
    logic [7:0] decided;
    step = ref_position / 3;
    decided = 8'(16'hff00 >> step);
    return (ref_best & decided) | (8'h80 >> step);
  endfunction

  task automatic ref_clear();
    ref_release = 2'b00;
    ref_cur = 0;
    ref_position = 0;
    for (int p = 0; p < NPAIRS; p++) begin
      ref_freeze[p] = 2'b00;
      ref_force[p] = 2'b00;
      ref_role[p] = 1'b0;
      ref_null_reset[p] = 1'b1;
      ref_exchange[p] = 1'b0;
      for (int amp = 1; amp <= 2; amp++) begin
        ref_hand[p][amp] = 1'b0;
        ref_code[p][amp] = MID;
        ref_found[p][amp] = MID[7:0];
        ref_agree[p][amp] = 0;
      end
    end
    ref_search();
  endtask

  always @(negedge rst_n) ref_clear();

  always @(posedge clk) begin
    bit held[NPAIRS];
    int amp;
    last_rise = $realtime;
    ref_parked = 1'b0;
    for (int p = 0; p < NPAIRS; p++) ref_exchange[p] = 1'b0;
    if (rst_n && !ref_release[1]) begin
      ref_release = {ref_release[0], 1'b1};
    end else if (rst_n) begin
      for (int p = 0; p < NPAIRS; p++) begin
        held[p] = ref_hold(p);
        if (p != ref_cur || held[p]) ref_null_reset[p] = 1'b1;
      end
      if (held[ref_cur]) begin
        ref_parked = 1'b1;
        ref_parks[ref_cur]++;
        ref_cur = (ref_cur + 1) % NPAIRS;
        ref_position = 0;
      end else begin
        ref_position++;
        if (ref_position == PHASE) begin
          ref_search();
          amp = null_amp(ref_cur);
          ref_exchange_old[ref_cur] = ref_code[ref_cur][amp];
          ref_code[ref_cur][amp] = ref_kept;
          ref_found[ref_cur][amp] = ref_best;
          ref_agree[ref_cur][amp] = ref_agreeing;
          ref_exchange[ref_cur] = 1'b1;
          ref_exchange_tie[ref_cur] = ref_tie;
          ref_exchange_best[ref_cur] = ref_best;
          ref_exchanges[ref_cur]++;
          ref_role[ref_cur] = ~ref_role[ref_cur];
          ref_null_reset[ref_cur] = 1'b1;
          ref_cur = (ref_cur + 1) % NPAIRS;
          ref_position = 0;
        end else ref_null_reset[ref_cur] = (ref_position % 3 == 0);
      end
      for (int p = 0; p < NPAIRS; p++) begin
        ref_freeze[p] = {ref_freeze[p][0], freeze[p]};
        ref_force[p] = {ref_force[p][0], force_en[p]};
      end
    end
    ref_search();
  end

  // The fall after clock 23 takes the last sample of a complete search; unless the pair is
  // held there, its nulled amp follows OUT on the kept code up to the exchange edge.
  always @(negedge clk) begin
    for (int p = 0; p < NPAIRS; p++) begin
      ref_hand[p][1] = 1'b0;
      ref_hand[p][2] = 1'b0;
    end
    if (rst_n && ref_release[1] && ref_position == PHASE - 1 && !ref_hold(ref_cur)) begin
      ref_search();
      ref_hand[ref_cur][null_amp(ref_cur)] = 1'b1;
    end
  end

  // CHECKS
  function automatic string outputs_text(input int p);
    logic [8:0] first, second;
    first = code1[p];
    second = code2[p];
    return $sformatf({"sig1 %b rst1 %b track1 %b sig2 %b rst2 %b track2 %b ",
                      "code1 %0d D8 %b code2 %0d D8 %b"}, sig1[p], rst1[p], track1[p], sig2[p],
                     rst2[p], track2[p], first[7:0], first[8], second[7:0], second[8]);
  endfunction

  function automatic string turn_text(input int p);
    string state;
    if (!ref_release[1]) state = "in reset";
    else if (ref_hold(p)) state = ref_force[p][1] ? "forced" : "frozen";
    else if (p == ref_cur) state = "searched";
    else state = "waiting";
    return $sformatf("turn of pair %0d at clock %0d, pair %0d %s", ref_cur, ref_position, p, state);
  endfunction

  function automatic string code_text(input logic [8:0] code);
    return $sformatf("%0d D8 %b", code[7:0], code[8]);
  endfunction

  // Every output of every pair against the reference.
  function automatic string code_in_text(input logic [8:0] code);
    string text;
    text = "";
    if (code === {1'b0, code_in}) text = " (code_in)";
    return text;
  endfunction

  task automatic check_state();
    int signal, nulled;
    logic [8:0] expected[1:2], shown[1:2];
    logic sig[1:2], rst[1:2], track[1:2], want_track[1:2];
    for (int p = 0; p < NPAIRS; p++) begin
      signal = ref_role[p] ? 2 : 1;
      nulled = 3 - signal;
      sig[1] = sig1[p];
      sig[2] = sig2[p];
      rst[1] = rst1[p];
      rst[2] = rst2[p];
      track[1] = track1[p];
      track[2] = track2[p];
      shown[1] = code1[p];
      shown[2] = code2[p];
      want_track[signal] = 1'b0;
      want_track[nulled] = ref_hand[p][nulled];

      judge(ROLES, p, sig[signal] === 1'b1 && sig[nulled] === 1'b0,
            $sformatf("amp %0d expected in the signal role (%s): %s", signal, turn_text(p),
                      outputs_text(p)));
      judge(SIGNAL_RESET, p, rst[signal] === 1'b0,
            $sformatf("rst%0d of the amp in the signal role not low: %s", signal, outputs_text(p)));
      judge(NULL_RESET, p, rst[nulled] === ref_null_reset[p],
            $sformatf("rst%0d %b, expected %b (%s)", nulled, rst[nulled], ref_null_reset[p],
                      turn_text(p)));
      judge(TRACK, p, track[1] === want_track[1] && track[2] === want_track[2],
            $sformatf("track1 %b track2 %b, expected %b %b (%s)", track[1], track[2],
                      want_track[1], want_track[2], turn_text(p)));

      if (ref_force[p][1]) begin
        judge(FORCED_CODE, p, shown[1] === {1'b0, code_in} && shown[2] === {1'b0, code_in},
              $sformatf("forced with code_in %0d: %s", code_in, outputs_text(p)));
        continue;
      end
      judge(SIGNAL_CODE, p, shown[signal] === ref_code[p][signal],
            $sformatf("amp %0d in the signal role shows %s%s, its register %s (%s)", signal,
                      code_text(shown[signal]), code_in_text(shown[signal]),
                      code_text(ref_code[p][signal]), turn_text(p)));

      // the nulled amp: its kept code in the handover, the trial while searched, else its register
      if (p == ref_cur && ref_tie && !ref_hold(p)) continue;
      if (ref_hand[p][nulled]) expected[nulled] = ref_kept;
      else if (p == ref_cur && ref_release[1] && !ref_hold(p)) expected[nulled] = {1'b0, ref_trial()};
      else expected[nulled] = ref_code[p][nulled];
      judge(NULL_CODE, p, shown[nulled] === expected[nulled],
            $sformatf("nulled amp %0d shows %s%s, expected %s (%s)", nulled,
                      code_text(shown[nulled]), code_in_text(shown[nulled]),
                      code_text(expected[nulled]), turn_text(p)));
    end
  endtask

  // SEARCH RESULTS
  // At each exchange the amp that takes the signal role must carry the SAR reference's code
  // with D8 = 1, or its register where the agreement rule holds it. A miss is counted once
  // and the reference then takes the controller's code, so that later checks stay meaningful.
  int judged[NPAIRS];     // exchanges compared with the SAR reference
  int held_moves = 0;     // one-LSB moves held by the agreement rule
  int taken_moves = 0;    // one-LSB moves taken after AGREE searches
  int exchanges[NPAIRS];  // exchanges seen at the outputs

  task automatic check_exchanges();
    int amp, move;
    logic [8:0] shown;
    for (int p = 0; p < NPAIRS; p++) begin
      if (!ref_exchange[p]) continue;
      amp = ref_role[p] ? 2 : 1;  // the amp that was nulled and now carries the signal
      shown = amp == 1 ? code1[p] : code2[p];
      // force taking hold at the exchange edge hides the code until its release
      if (ref_force[p][1]) continue;
      if (ref_exchange_tie[p]) begin
        miss($sformatf("pair %0d amp %0d: a trial within the tie band, the search cannot be judged",
                       p, amp));
      end else begin
        judged[p]++;
        move = int'(ref_exchange_best[p]) - int'(ref_exchange_old[p][7:0]);
        if (ref_exchange_old[p][8] && (move == 1 || move == -1)) begin
          if (ref_code[p][amp] == ref_exchange_old[p]) held_moves++;
          else taken_moves++;
        end
        if (shown !== ref_code[p][amp])
          miss($sformatf({"pair %0d amp %0d ended its null phase on %s, expected %s ",
                          "(SAR reference %0d, %0d searches in a row)"}, p, amp, code_text(shown),
                         code_text(ref_code[p][amp]), ref_exchange_best[p], ref_agree[p][amp]));
      end
      if (shown !== ref_code[p][amp]) begin
        ref_code[p][amp] = shown;
        ref_found[p][amp] = shown[7:0];
      end
    end
  endtask

  logic [NPAIRS-1:0] prev_sig1 = '1;

  always @(posedge clk)
    if (watching) begin
      #0.001;
      check_exchanges();
      for (int p = 0; p < NPAIRS; p++)
        if (sig1[p] !== prev_sig1[p] && rst_n) exchanges[p]++;
      prev_sig1 = sig1;
    end

  always @(posedge clk)
    if (watching) begin
      #1;
      check_state();
    end

  always @(negedge clk)
    if (watching) begin
      #1;
      check_state();
    end

  always @(sig1, rst1, sig2, rst2, track1, track2, code1, code2, code_in)
    if (watching) begin
      #0.002;
      check_state();
    end

  // STIMULUS
  // +params=FILE  block figures and trim table of the pair, loaded into every model
  string params;
  localparam int DRAWS = 4;
  real draws[DRAWS][NPAIRS][2];  // (vos_mid1, vos_mid2) of each pair, V
  int holds[2];

  // the trial clocks: both ends of a turn, the handover's clocks and some between
  localparam int TRIALS = 12;
  int positions[TRIALS] = '{0, 1, 2, 3, 7, 11, 15, 19, 20, 21, 22, 23};

  function automatic bit at_reset_state(input int p);
    return sig1[p] === 1'b1 && sig2[p] === 1'b0 && rst1[p] === 1'b0 && rst2[p] === 1'b1
        && track1[p] === 1'b0 && track2[p] === 1'b0 && code1[p] === MID && code2[p] === MID;
  endfunction

  task automatic check_reset_state(input string when);
    for (int p = 0; p < NPAIRS; p++)
      if (!at_reset_state(p)) miss($sformatf("pair %0d %s: %s", p, when, outputs_text(p)));
  endtask

  // Asserts rst_n now, keeps it low over some rising edges and releases it lead ns ahead of a
  // rising edge. Every pair's reset state must come at once and stay; the release must land on
  // the second rising edge, so the third opens the reset of pair 0's nulled amp alone.
  task automatic reset_pulse(input int clocks, input realtime lead);
    rst_n = 1'b0;
    watching = 1'b1;
    #0.001;
    check_reset_state("reset did not act at once");
    repeat (clocks) begin
      @(posedge clk);
      #1;
      check_reset_state("reset state lost while rst_n is low");
    end
    #(CLOCK - 1.0 - lead);
    rst_n = 1'b1;
    for (int count = 1; count <= 3; count++) begin
      @(posedge clk);
      #1;
      if (count < 3)
        check_reset_state($sformatf("reset released on rising edge %0d after rst_n rose", count));
      else if (rst2[0] !== 1'b0 || rst2[1] !== 1'b1 || rst2[2] !== 1'b1 || rst2[3] !== 1'b1)
        miss($sformatf("the third rising edge after rst_n rose left rst2 %b, expected 1110", rst2));
    end
  endtask

  // Returns just after the rising edge that leaves the pair searched at the given clock of
  // its turn (clock 0: its turn has just begun).
  task automatic wait_turn(input int pair, input int position);
    for (int count = 0; count <= 3 * NPAIRS * PHASE; count++) begin
      @(posedge clk);
      #1;
      if (ref_release[1] && ref_cur == pair && ref_position == position && !ref_hold(pair)) return;
    end
    miss($sformatf("the stimulus never found pair %0d at clock %0d of its turn", pair, position));
  endtask

  task automatic wait_exchanges(input int pair, input int count);
    int target;
    target = ref_exchanges[pair] + count;
    for (int clocks = 0; clocks < (count + 2) * NPAIRS * PHASE; clocks++) begin
      @(posedge clk);
      #1;
      if (ref_exchanges[pair] >= target) return;
    end
    miss($sformatf("the stimulus waited for %0d exchanges of pair %0d in vain", count, pair));
  endtask

  // every amp searched again: each pair through two exchanges, the last pair last
  task automatic wait_rounds(input int rounds);
    wait_exchanges(NPAIRS - 1, rounds);
  endtask

  task automatic show_draw(input string name);
    logic [7:0] best;
    bit tie;
    real closest;
    for (int p = 0; p < NPAIRS; p++)
      for (int amp = 1; amp <= 2; amp++) begin
        sar_code(p, amp, best, tie, closest);
        $display("%s: pair %0d amp %0d at %+.4f mV expects code %0d, closest trial %.2f uV", name,
                 p, amp, offset_of(p, amp, MID) * 1e3, best, closest * 1e6);
      end
  endtask

  // Offsets of one draw for every pair, from a reset in mid-phase that moves from draw to draw.
  task automatic run_draw(input int index);
    wait_turn(index % NPAIRS, (7 * index) % PHASE);
    #(index % 2 ? 1700.0 : 3700.0);
    for (int p = 0; p < NPAIRS; p++) set_offsets(p, draws[index][p][0], draws[index][p][1]);
    show_draw($sformatf("draw %0d", index));
    reset_pulse(1 + index % 3, index % 2 ? 500.0 : CLOCK - 100.0);
    wait_rounds(2);
  endtask

  // A pin of one pair asserted at a given clock of that pair's turn and released after some
  // rising edges, so that the release lands in another pair's turn or in the held pair's own.
  // Under force, code_in moves halfway.
  task automatic hold_trial(input int pair, input int position, input int clocks,
                            input bit use_force);
    wait_turn(pair, position);
    #1200;
    if (use_force) begin
      code_in = 8'd17 + 8'd9 * position[7:0] + 8'd50 * pair[7:0];
      force_en[pair] = 1'b1;
    end else freeze[pair] = 1'b1;
    repeat (clocks / 2) @(posedge clk);
    if (use_force) begin
      #2000;
      code_in = ~code_in;
    end
    repeat (clocks - clocks / 2) @(posedge clk);
    #1200;
    force_en[pair] = 1'b0;
    freeze[pair] = 1'b0;
    wait_exchanges(pair, 1);
  endtask

  // RUN
  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params=FILE");
    load_models(params);
    find_threshold();
    ref_clear();

    // four offset pairs a draw, of both signs and sizes, near the ends of the trim and beyond
    draws = '{
        '{'{0.85e-3, -1.42e-3}, '{-4.37e-3, 6.81e-3}, '{12.25e-3, -9.64e-3}, '{-0.23e-3, 0.17e-3}},
        '{'{18.71e-3, -15.33e-3}, '{2.5e-6, 1.2e-6}, '{-2.2e-3, 1.6e-3}, '{3.1e-3, -5.4e-3}},
        '{'{-30.0e-3, 26.0e-3}, '{-18.9e-3, 23.9e-3}, '{7.77e-3, 0.41e-3}, '{-11.3e-3, -2.9e-3}},
        '{'{1.05e-3, 1.37e-3}, '{-6.6e-3, -0.95e-3}, '{9.1e-3, 14.2e-3}, '{-16.4e-3, 4.4e-3}}};
    for (int p = 0; p < NPAIRS; p++) set_offsets(p, draws[0][p][0], draws[0][p][1]);
    show_draw("draw 0");

    // reset from power-up, released 0.5 us ahead of an edge, two rounds of searches
    #1300;
    reset_pulse(2, 500.0);
    wait_rounds(2);
    for (int i = 1; i < DRAWS; i++) run_draw(i);

    // Drift without reset: pair 1's amp 1 moves by several LSB, which is taken at once, and
    // pair 2's amp 2 by one, which waits for AGREE searches; the holds below run meanwhile.
    wait_turn(0, 2);
    set_offsets(1, draws[DRAWS-1][1][0] + 1.0e-3, draws[DRAWS-1][1][1]);
    set_offsets(2, draws[DRAWS-1][2][0], draws[DRAWS-1][2][1] + 0.14e-3);
    show_draw("drift");

    // freeze, then force, of each pair at the trial clocks of its turn
    for (int i = 0; i < TRIALS; i++) begin
      hold_trial(i % NPAIRS, positions[i], (11 * i + 7) % 60 + 3, 1'b0);
      holds[0]++;
    end
    for (int i = 0; i < TRIALS; i++) begin
      hold_trial((i + 1) % NPAIRS, positions[i], (13 * i + 5) % 60 + 3, 1'b1);
      holds[1]++;
    end

    // Two pairs frozen from another's turn over several rounds, then every pair frozen, so
    // that the turn moves on each clock, and released one by one.
    wait_turn(0, 5);
    #1200 freeze[1] = 1'b1;
    freeze[2] = 1'b1;
    wait_exchanges(3, 2);
    #1200 freeze = '1;
    repeat (10) @(posedge clk);
    #1200 freeze[2] = 1'b0;
    repeat (7) @(posedge clk);
    #1200 freeze[0] = 1'b0;
    repeat (30) @(posedge clk);
    #1200 freeze[3] = 1'b0;
    wait_exchanges(0, 1);
    #1200 freeze[1] = 1'b0;
    wait_exchanges(1, 1);

    // two pairs forced together while a third is frozen: code_in on the forced ladders only
    wait_turn(2, 10);
    #1200 code_in = 8'd201;
    force_en[0] = 1'b1;
    force_en[2] = 1'b1;
    freeze[3] = 1'b1;
    wait_exchanges(1, 1);
    #1200 code_in = 8'd66;
    wait_exchanges(1, 1);
    #1200 force_en[0] = 1'b0;
    freeze[3] = 1'b0;
    repeat (40) @(posedge clk);
    #1200 force_en[2] = 1'b0;
    wait_exchanges(2, 2);

    // the one-LSB move of pair 2's amp 2, once AGREE searches agree
    for (int count = 0; count < 2 * AGREE && one_lsb_held(2, 2); count++) wait_exchanges(2, 1);
    if (taken_moves == 0) miss("no one-LSB move was taken: the drift case did not run");

    // reset in mid-phase in every pair's turn, one under freeze and force
    for (int p = 0; p < NPAIRS; p++) begin
      wait_turn(p, (5 * p + 9) % PHASE);
      #(p % 2 ? 1700.0 : 3700.0);
      reset_pulse(1 + p % 3, p % 2 ? 500.0 : CLOCK - 100.0);
      wait_exchanges(p, 1);
    end
    wait_turn(1, 4);
    #1200 freeze[3] = 1'b1;
    force_en[1] = 1'b1;
    code_in = 8'd99;
    repeat (5) @(posedge clk);
    #800;
    reset_pulse(2, 500.0);
    repeat (8) @(posedge clk);
    #1200 freeze[3] = 1'b0;
    force_en[1] = 1'b0;
    wait_rounds(2);

    for (int p = 0; p < NPAIRS; p++)
      $display("pair %0d: %0d exchanges (%0d seen), %0d compared with the SAR reference, %0d turns passed on",
               p, ref_exchanges[p], exchanges[p], judged[p], ref_parks[p]);
    $display("one-LSB moves: %0d held by the agreement rule, %0d taken after %0d searches",
             held_moves, taken_moves, AGREE);
    $display("%0d freeze and %0d force trials", holds[0], holds[1]);
    $display("state checks judged: roles %0d, null reset %0d, track %0d, signal code %0d, null code %0d, forced code %0d",
             evaluated[ROLES], evaluated[NULL_RESET], evaluated[TRACK], evaluated[SIGNAL_CODE],
             evaluated[NULL_CODE], evaluated[FORCED_CODE]);
    $display("failures = %0d", failures);
    $finish;
  end

  // a stimulus that hangs ends the run as a failure
  initial begin
    #200e6;
    miss("the bench did not finish in 200 ms of simulated time");
    $display("failures = %0d", failures);
    $finish;
  end
endmodule

`default_nettype wire
