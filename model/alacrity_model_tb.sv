// The controller running the real-number model of NPAIRS pairs, over one or many offset draws.
`timescale 1ns / 1ps
`default_nettype none

module alacrity_model_tb #(
    parameter int NPAIRS = 1  // pairs on the one controller: iverilog -Palacrity_model_tb.NPAIRS=N
);
  localparam realtime CLOCK = 5000.0;  // 200 kHz
  localparam int POINTS = 16;          // temperatures, as in alacrity_pair
  localparam int WORDS = 64;           // words of a file line

  logic clk = 1'b0, rst_n = 1'b0;
  logic [NPAIRS-1:0] freeze = '0, force_en = '0;
  logic [7:0] code_in = 8'd0;
  wire [NPAIRS-1:0] cmp, sig1, rst1, sig2, rst2;
  wire [NPAIRS-1:0][8:0] code1, code2;

  alacrity_ctrl #(.NPAIRS(NPAIRS)) u_ctrl (
      .clk(clk), .rst_n(rst_n), .freeze(freeze), .force_en(force_en), .code_in(code_in),
      .cmp(cmp), .sig1(sig1), .rst1(rst1), .sig2(sig2), .rst2(rst2),
      .track1(), .track2(),  // the handover's transient is not modelled
      .code1(code1), .code2(code2)
  );
  // +define+AGREE=N compiles the controller with that rule for its last bit (1: every search kept)
`ifdef AGREE
  defparam u_ctrl.AGREE = `AGREE;
`endif

  // clock as in the whole-circuit decks: first rising edge at 2.5 us
  initial begin
    #(CLOCK / 2);
    forever begin
      clk = 1'b1;
      #(CLOCK / 2);
      clk = 1'b0;
      #(CLOCK / 2);
    end
  end

  // RUN
  // +params=FILE        block-run parameters of one corner, for every pair
  // +sampled            the comparator decided at each read only (long records)
  // +phases=N           controller phases per draw (default 2); each ends in the exchange of
  //                     one pair, and the pairs take their turns in order
  // +seed=N             seed of the decision noise (default 1); pair p (1, 2, ...) takes N + p - 1
  // +draws=FILE         a line a run: "vos1 vos2" (V) of each pair in turn, replacing the
  //                     file's mid-code offsets
  // +offsets=FILE       a line a run: "vos1 vos2 cmp_offset" (V) of each pair in turn, the
  //                     comparator's offset drawn too
  // +temperatures=FILE  lines "degrees FILE", with one FILE for each pair, parameter sets in
  //                     rising temperature; one run whose temperature ramps from the first to
  //                     the last over the phases
  // Each exchange prints the code that the amp entering the signal role keeps and its residual
  // input offset in that role, "draw D phase K amp A code C d8 D8 residual R uV"; with more
  // than one pair the line names it after the phase ("phase K pair P amp A ...").
  string params, draws, offsets, temperatures, line;
  int phases, seed, fd, count, draw, points;
  bit sampled, ramping = 1'b0;
  real degrees;
  realtime ramp_start = 0.0;

  // each pair's offsets of the next run, and its parameter file of the next temperature
  real vos1_of[NPAIRS], vos2_of[NPAIRS], comparator_of[NPAIRS];
  bit comparator_given = 1'b0;
  string point_path[NPAIRS];
  real mid1_of[NPAIRS], mid2_of[NPAIRS];  // each pair's offsets at code 128 as the run starts

  // ORDERS TO THE PAIRS
  // The pairs sit in a generate loop, which the run can't index with a variable, so it posts
  // an order and waits until every pair has carried it out.
  typedef enum int {LOAD, POINT, RAMP, OFFSETS, MIDS} order_t;
  order_t action;
  event order;
  int listening = 0, done;

  task automatic order_all(input order_t what);
    action = what;
    done = 0;
    ->order;
    wait (done == NPAIRS);
  endtask

  // EXCHANGES
  int counted;  // exchanges of this run so far

  task automatic exchanged(input int pair, input int amp, input logic [8:0] code,
                           input real residual, input real temperature);
    counted++;
    if (NPAIRS == 1)
      $display("draw %0d phase %0d amp %0d code %0d d8 %0d residual %.3f uV", draw, counted,
               amp, code[7:0], code[8], residual * 1e6);
    else
      $display("draw %0d phase %0d pair %0d amp %0d code %0d d8 %0d residual %.3f uV", draw,
               counted, pair, amp, code[7:0], code[8], residual * 1e6);
    if (ramping) $display("draw %0d phase %0d temperature %.3f C", draw, counted, temperature);
  endtask

  // PAIRS
  for (genvar p = 0; p < NPAIRS; p++) begin : g_pair
    alacrity_pair u_pair (
        .sig1(sig1[p]), .rst1(rst1[p]), .sig2(sig2[p]), .rst2(rst2[p]),
        .code1(code1[p]), .code2(code2[p]), .cmp(cmp[p])
    );

    initial begin
      listening++;
      forever begin
        @(order);
        case (action)
          LOAD: begin
            u_pair.noise_seed = seed + p;
            u_pair.sampled = sampled;
            u_pair.load_parameters(params);
          end
          POINT: u_pair.load_temperature(point_path[p], degrees);
          RAMP: u_pair.set_temperature(u_pair.point_temperature[0]);
          OFFSETS: begin
            u_pair.vos_mid[1] = vos1_of[p];
            u_pair.vos_mid[2] = vos2_of[p];
            if (comparator_given) u_pair.cmp_offset = comparator_of[p];
          end
          MIDS: begin
            mid1_of[p] = u_pair.offset_of(1, 9'h080);
            mid2_of[p] = u_pair.offset_of(2, 9'h080);
          end
        endcase
        done++;
      end
    end

    // SAMPLED COMPARATOR
    // The controller reads CMP on the falling edge: the comparator decides 1 ns before it.
    always @(posedge clk)
      if (u_pair.sampled) begin
        #(CLOCK / 2 - 1.0);
        u_pair.decide();
      end

    // TEMPERATURE RAMP
    // The temperature moves on every rising edge, linearly from the release of rst_n to the
    // end of the last phase, and holds there.
    real fraction;
    always @(posedge clk)
      if (ramping) begin
        fraction = ($realtime - ramp_start) / (phases * 24 * CLOCK);
        if (!rst_n || fraction < 0.0) fraction = 0.0;
        if (fraction > 1.0) fraction = 1.0;
        u_pair.set_temperature(u_pair.point_temperature[0] + fraction
            * (u_pair.point_temperature[u_pair.points-1] - u_pair.point_temperature[0]));
      end

    // An exchange moves SIG1; a reset of the controller, with rst_n low, is none.
    always @(sig1[p])
      if (rst_n && counted < phases) begin
        #1;
        if (sig1[p]) exchanged(p + 1, 1, code1[p], u_pair.signal_offset_of(1, code1[p]), u_pair.temperature);
        else exchanged(p + 1, 2, code2[p], u_pair.signal_offset_of(2, code2[p]), u_pair.temperature);
      end
  end

  always @(posedge rst_n) ramp_start = $realtime;

  task automatic run_draw(input int index);
    draw = index;
    counted = 0;
    rst_n = 1'b0;
    // rst_n rises 0.5 us before a rising edge, as in the decks
    @(posedge clk);
    #(CLOCK - 500.0);
    order_all(MIDS);
    for (int p = 0; p < NPAIRS; p++)
      if (NPAIRS == 1)
        $display("draw %0d vos_mid amp 1 %.3f uV amp 2 %.3f uV", index, mid1_of[p] * 1e6,
                 mid2_of[p] * 1e6);
      else
        $display("draw %0d pair %0d vos_mid amp 1 %.3f uV amp 2 %.3f uV", index, p + 1,
                 mid1_of[p] * 1e6, mid2_of[p] * 1e6);
    rst_n = 1'b1;
    wait (counted == phases);
  endtask

  // FILE LINES
  string word[WORDS];
  int words;

  // the line's words, split at blanks
  task automatic split(input string text);
    int start;
    words = 0;
    start = -1;
    for (int i = 0; i <= text.len(); i++)
      if (i == text.len() || text[i] == " " || text[i] == "\t" || text[i] == "\n" || text[i] == 8'd13) begin
        if (start >= 0) begin
          if (words == WORDS) $fatal(1, "more than %0d words on a line", WORDS);
          word[words] = text.substr(start, i - 1);
          words++;
          start = -1;
        end
      end else if (start < 0) start = i;
  endtask

  function automatic real number(input int k, input string path, input int at);
    real value;
    string text;
    text = word[k];  // Icarus scans a string variable, not an array element
    if ($sscanf(text, "%f", value) != 1) $fatal(1, "garbled line %0d in %s", at, path);
    return value;
  endfunction

  // a file of one draw a line, "vos1 vos2" or "vos1 vos2 cmp_offset" for each pair in turn
  task automatic run_file(input string path, input int columns);
    int at;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "no file %s", path);
    comparator_given = columns == 3;
    draw = 0;
    at = 0;
    while ($fgets(line, fd)) begin
      at++;
      split(line);
      if (words == 0) continue;
      if (words != columns * NPAIRS) $fatal(1, "garbled line %0d in %s", at, path);
      for (int p = 0; p < NPAIRS; p++) begin
        vos1_of[p] = number(columns * p, path, at);
        vos2_of[p] = number(columns * p + 1, path, at);
        if (columns == 3) comparator_of[p] = number(columns * p + 2, path, at);
      end
      order_all(OFFSETS);
      run_draw(draw + 1);
    end
    $fclose(fd);
    if (draw == 0) $fatal(1, "no draws in %s", path);
  endtask

  initial begin
    wait (listening == NPAIRS);
    if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params=FILE");
    if (!$value$plusargs("phases=%d", phases)) phases = 2;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    sampled = $test$plusargs("sampled");
    order_all(LOAD);

    if ($value$plusargs("temperatures=%s", temperatures)) begin
      fd = $fopen(temperatures, "r");
      if (fd == 0) $fatal(1, "no temperatures file %s", temperatures);
      points = 0;
      count = 0;
      while ($fgets(line, fd)) begin
        count++;
        split(line);
        if (words == 0) continue;
        if (words != 1 + NPAIRS) $fatal(1, "garbled line %0d in %s", count, temperatures);
        degrees = number(0, temperatures, count);
        for (int p = 0; p < NPAIRS; p++) point_path[p] = word[1 + p];
        order_all(POINT);
        points++;
      end
      $fclose(fd);
      if (points < 2) $fatal(1, "fewer than two temperatures in %s", temperatures);
      order_all(RAMP);
      ramping = 1'b1;
      run_draw(1);
    end else if ($value$plusargs("offsets=%s", offsets)) begin
      run_file(offsets, 3);
    end else if ($value$plusargs("draws=%s", draws)) begin
      run_file(draws, 2);
    end else begin
      run_draw(1);
    end
    $finish;
  end
endmodule

`default_nettype wire
