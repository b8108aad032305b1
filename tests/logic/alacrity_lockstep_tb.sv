// The controller with NPAIRS = 1 and AGREE = 1 against the single-pair controller of 91c71f7.
`timescale 1ns / 1ps
`default_nettype none

module alacrity_lockstep_tb;
  localparam int  CLOCKS = 100000;  // 500 ms at 200 kHz
  localparam time HALF   = 2500;
  localparam int  SEED   = 11;

  logic       clk = 1'b0, rst_n = 1'b0, freeze = 1'b0, force_en = 1'b0, cmp = 1'b0;
  logic [7:0] code_in = 8'h00;

  wire sig1, rst1, sig2, rst2, track1, track2;
  wire [8:0] code1, code2;
  wire ref_sig1, ref_rst1, ref_sig2, ref_rst2, ref_track1, ref_track2;
  wire [8:0] ref_code1, ref_code2;

  alacrity_ctrl #(.NPAIRS(1), .AGREE(1)) u_ctrl (
      .clk, .rst_n, .freeze, .force_en, .code_in, .cmp,
      .sig1, .rst1, .sig2, .rst2, .track1, .track2, .code1, .code2
  );

  alacrity_ctrl_single u_reference (
      .clk, .rst_n, .freeze, .force_en, .code_in, .cmp,
      .sig1(ref_sig1), .rst1(ref_rst1), .sig2(ref_sig2), .rst2(ref_rst2),
      .track1(ref_track1), .track2(ref_track2), .code1(ref_code1), .code2(ref_code2)
  );

  wire [23:0] outputs   = {track2, track1, code2, code1, rst2, sig2, rst1, sig1};
  wire [23:0] reference = {ref_track2, ref_track1, ref_code2, ref_code1, ref_rst2, ref_sig2,
                           ref_rst1, ref_sig1};

  int failures = 0, changes = 0, exchanges = 0, resets = 0, freezes = 0, forces = 0;
  int seed = SEED;

  // CLOCK
  always #HALF clk = ~clk;

  // COMPARISON
  // Outputs move at clock edges, at reset and with code_in under force; each change is read
  // 10 ns after it, when both controllers have settled.
  always @(outputs or reference) begin
    #10;
    changes++;
    if (outputs !== reference) begin
      failures++;
      if (failures <= 10)
        $display("at %0t ns: outputs %h, the reference %h", $time, outputs, reference);
    end
  end

  always @(posedge sig2 or posedge sig1) exchanges++;

  // RANDOM INPUTS
  // cmp moves 1 us after every falling edge (the comparator's decision), the pins at 1.7 us
  // after a rising edge, so no input moves at an edge. Freeze and force last 40 clocks on
  // average, so most of the run searches.
  initial begin
    repeat (3) @(posedge clk);
    #1700 rst_n = 1'b1;
    for (int n = 0; n < CLOCKS; n++) begin
      @(negedge clk);
      #1000 cmp = $urandom(seed) % 2;
      @(posedge clk);
      #1700;
      if ($urandom(seed) % 4000 == 0) begin
        rst_n = 1'b0;
        resets++;
      end else if (!rst_n && $urandom(seed) % 3 == 0) rst_n = 1'b1;
      if (freeze) freeze = $urandom(seed) % 40 != 0;
      else if ($urandom(seed) % 1000 == 0) begin
        freeze = 1'b1;
        freezes++;
      end
      if (force_en) force_en = $urandom(seed) % 40 != 0;
      else if ($urandom(seed) % 1500 == 0) begin
        force_en = 1'b1;
        forces++;
      end
      if ($urandom(seed) % 300 == 0) code_in = $urandom(seed);
    end

    $display("%0d clocks, %0d output changes, %0d exchanges, %0d resets, %0d freezes, %0d forces",
             CLOCKS, changes, exchanges, resets, freezes, forces);
    if (exchanges < 1000 || resets == 0 || freezes == 0 || forces == 0) begin
      $display("the random inputs left a mode unexercised");
      failures++;
    end
    $display("failures = %0d", failures);
    $finish;
  end
endmodule

`default_nettype wire
