// The controller running the real-number model of the pair, over one or many offset draws.
`timescale 1ns / 1ps
`default_nettype none

module alacrity_model_tb;
  localparam realtime CLOCK = 5000.0;  // 200 kHz

  logic clk = 1'b0, rst_n = 1'b0, freeze = 1'b0, force_en = 1'b0;
  logic [7:0] code_in = 8'd0;
  wire cmp, sig1, rst1, sig2, rst2;
  wire [8:0] code1, code2;

  alacrity_ctrl u_ctrl (
      .clk(clk), .rst_n(rst_n), .freeze(freeze), .force_en(force_en), .code_in(code_in),
      .cmp(cmp), .sig1(sig1), .rst1(rst1), .sig2(sig2), .rst2(rst2),
      .track1(), .track2(),  // the handover's transient is not modelled
      .code1(code1), .code2(code2)
  );
  // +define+AGREE=N compiles the controller with that rule for its last bit (1: every search kept)
`ifdef AGREE
  defparam u_ctrl.AGREE = `AGREE;
`endif

  alacrity_pair u_pair (
      .sig1(sig1), .rst1(rst1), .sig2(sig2), .rst2(rst2),
      .code1(code1), .code2(code2), .cmp(cmp)
  );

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

  // SAMPLED COMPARATOR
  // The controller reads CMP on the falling edge: the comparator decides 1 ns before it.
  always @(posedge clk)
    if (u_pair.sampled) begin
      #(CLOCK / 2 - 1.0);
      u_pair.decide();
    end

  // RUN
  // +params=FILE   block-run parameters of one corner
  // +sampled       the comparator decided at each read only (long records)
  // +phases=N      null phases per draw (default 2)
  // +draws=FILE    lines "vos1 vos2" (V) replacing the file's mid-code offsets, one run each
  // +seed=N        seed of the decision noise (default 1)
  // Each exchange prints the code that the amp entering the signal role keeps, and its
  // residual input offset in that role.
  string params, draws;
  int phases, fd, count, draw;
  real vos1, vos2;

  // +offsets=FILE       lines "vos1 vos2 cmp_offset" (V), the comparator's offset drawn too
  // +temperatures=FILE  lines "degrees FILE", parameter sets in rising temperature; one run
  //                     whose temperature ramps from the first to the last over the phases
  string offsets, temperatures, point_file;
  real comparator, degrees, fraction;
  bit ramping = 1'b0;
  realtime ramp_start = 0.0;

  // TEMPERATURE RAMP
  // The temperature moves on every rising edge, linearly from the release of rst_n to the end
  // of the last phase, and holds there.
  always @(posedge rst_n) ramp_start = $realtime;
  always @(posedge clk)
    if (ramping) begin
      fraction = ($realtime - ramp_start) / (phases * 24 * CLOCK);
      if (!rst_n || fraction < 0.0) fraction = 0.0;
      if (fraction > 1.0) fraction = 1.0;
      u_pair.set_temperature(u_pair.point_temperature[0] + fraction
          * (u_pair.point_temperature[u_pair.points-1] - u_pair.point_temperature[0]));
    end

  task automatic run_draw(input int index);
    logic [8:0] code;
    real residual;
    rst_n = 1'b0;
    // rst_n rises 0.5 us before a rising edge, as in the decks
    @(posedge clk);
    #(CLOCK - 500.0);
    $display("draw %0d vos_mid amp 1 %.3f uV amp 2 %.3f uV", index,
             u_pair.offset_of(1, 9'h080) * 1e6, u_pair.offset_of(2, 9'h080) * 1e6);
    rst_n = 1'b1;
    for (int phase = 1; phase <= phases; phase++) begin
      @(sig1);
      #1;
      if (sig1) begin
        code = code1;
        residual = u_pair.signal_offset_of(1, code1);
      end else begin
        code = code2;
        residual = u_pair.signal_offset_of(2, code2);
      end
      $display("draw %0d phase %0d amp %0d code %0d d8 %0d residual %.3f uV", index, phase,
               sig1 ? 1 : 2, code[7:0], code[8], residual * 1e6);
      if (ramping) $display("draw %0d phase %0d temperature %.3f C", index, phase, u_pair.temperature);
    end
  endtask

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params=FILE");
    if (!$value$plusargs("phases=%d", phases)) phases = 2;
    if (!$value$plusargs("seed=%d", u_pair.noise_seed)) u_pair.noise_seed = 1;
    u_pair.sampled = $test$plusargs("sampled");
    u_pair.load_parameters(params);
    if ($value$plusargs("temperatures=%s", temperatures)) begin
      fd = $fopen(temperatures, "r");
      if (fd == 0) $fatal(1, "no temperatures file %s", temperatures);
      while (!$feof(fd)) begin
        count = $fscanf(fd, "%f %s", degrees, point_file);
        if (count != 2) begin
          if (count <= 0 && $feof(fd)) break;
          $fatal(1, "garbled line %0d in %s", u_pair.points + 1, temperatures);
        end
        u_pair.load_temperature(point_file, degrees);
      end
      $fclose(fd);
      if (u_pair.points < 2) $fatal(1, "fewer than two temperatures in %s", temperatures);
      u_pair.set_temperature(u_pair.point_temperature[0]);
      ramping = 1'b1;
      run_draw(1);
    end else if ($value$plusargs("offsets=%s", offsets)) begin
      fd = $fopen(offsets, "r");
      if (fd == 0) $fatal(1, "no offsets file %s", offsets);
      draw = 0;
      while (!$feof(fd)) begin
        count = $fscanf(fd, "%f %f %f", vos1, vos2, comparator);
        if (count != 3) begin
          if (count <= 0 && $feof(fd)) break;
          $fatal(1, "garbled line %0d in %s", draw + 1, offsets);
        end
        draw++;
        u_pair.vos_mid[1] = vos1;
        u_pair.vos_mid[2] = vos2;
        u_pair.cmp_offset = comparator;
        run_draw(draw);
      end
      $fclose(fd);
      if (draw == 0) $fatal(1, "no draws in %s", offsets);
    end else if ($value$plusargs("draws=%s", draws)) begin
      fd = $fopen(draws, "r");
      if (fd == 0) $fatal(1, "no draws file %s", draws);
      draw = 0;
      while (!$feof(fd)) begin
        count = $fscanf(fd, "%f %f", vos1, vos2);
        if (count != 2) begin
          if (count <= 0 && $feof(fd)) break;
          $fatal(1, "garbled line %0d in %s", draw + 1, draws);
        end
        draw++;
        u_pair.vos_mid[1] = vos1;
        u_pair.vos_mid[2] = vos2;
        run_draw(draw);
      end
      $fclose(fd);
      if (draw == 0) $fatal(1, "no draws in %s", draws);
    end else begin
      run_draw(1);
    end
    $finish;
  end
endmodule

`default_nettype wire
