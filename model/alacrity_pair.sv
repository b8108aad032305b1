// Real-number model of the ping-pong pair: two trimmed op-amps, their switches and the comparator.
`timescale 1ns / 1ps
`default_nettype none

module alacrity_pair (
    input  wire       sig1,   // amp 1 in the signal role
    input  wire       rst1,   // amp 1 closed as a follower of VCM
    input  wire       sig2,
    input  wire       rst2,
    input  wire [8:0] code1,  // {D8, code[7:0]}
    input  wire [8:0] code2,
    output logic      cmp     // SENSE above VCM, after the comparator's offset and delay
);
  // PARAMETERS, from block runs at one corner (load_parameters)
  real trim[0:511];    // input offset against {D8, code}, relative to code 128 with D8 = 0 (V)
  real vos_mid[1:2];   // each amp's input offset at code 128, D8 = 0 (V)
  real gain;           // open-loop DC gain (V/V)
  real ugb;            // unity-gain bandwidth (Hz)
  real cmp_offset;     // comparator input offset (V)
  real cmp_delay;      // comparator decision delay (ns)
  real swing_high;     // output limits, relative to VCM (V)
  real swing_low;
  real step_ns = 10.0; // time step of the comparator's view of SENSE

  // Optional, each with the value that leaves it out:
  // An amp's own offsets in its null role at four codes (anchors), two each side of the
  // mid-scale carry; with them the table is only the shape between two of them (offset_of).
  int  anchor_code[1:2][0:3];
  real anchor_offset[1:2][0:3];
  bit  anchored[1:2];
  // Its offset in the signal role against the null role: shift + (1 + slope) * null offset.
  real signal_shift[1:2], signal_slope[1:2];
  // Input noise in the comparator's decision bandwidth (V rms): each integration adds one
  // normal draw to the nulled amp's offset. 0 leaves it out.
  real decision_noise;
  int  noise_seed = 1;

  // STATE OF THE NULLED AMP
  // Outputs relative to VCM. In its follower reset an amp's output sits at its offset; once
  // the reset opens, with both inputs at VCM, it moves as a single-pole amplifier from there
  // toward gain * (offset + noise), with the time constant gain / (2 pi ugb), and stops at
  // the rails.
  real    start[1:2];    // output at the opening of the reset
  realtime opened[1:2];  // time the reset opened
  real    noise[1:2];    // this integration's noise draw (V)

  // The null-role offset. Anchored: on the side of the mid-scale carry that holds the code,
  // the table's shape through the amp's two readings on that side, so that a code's offset
  // is that of the nearer anchor plus the table's step from it, scaled to the amp's own.
  function automatic real offset_of(input int amp, input logic [8:0] code);
    int low, high;
    real scale;
    if (!anchored[amp]) return vos_mid[amp] + trim[code];
    low  = code[7] ? 2 : 0;
    high = low + 1;
    scale = (anchor_offset[amp][high] - anchor_offset[amp][low])
          / (trim[anchor_code[amp][high]] - trim[anchor_code[amp][low]]);
    return anchor_offset[amp][low] + scale * (trim[code] - trim[anchor_code[amp][low]]);
  endfunction

  // the residual that an amp carries into the signal role
  function automatic real signal_offset_of(input int amp, input logic [8:0] code);
    return signal_shift[amp] + (1.0 + signal_slope[amp]) * offset_of(amp, code);
  endfunction

  function automatic real limit(input real v);
    if (v > swing_high) return swing_high;
    if (v < swing_low) return swing_low;
    return v;
  endfunction

  function automatic real output_of(input int amp, input logic sig, input logic rst,
                                    input logic [8:0] code, input realtime now);
    real vos, final_value, tau;
    vos = offset_of(amp, code);
    if (sig) return vos;  // in the signal role its input-referred error is its offset
    if (rst) return vos * gain / (1.0 + gain);
    final_value = gain * (vos + noise[amp]);
    tau = gain / (2.0 * 3.14159265358979 * ugb) * 1e9;  // ns
    return limit(final_value + (start[amp] - final_value) * $exp(-(now - opened[amp]) / tau));
  endfunction

  function automatic real noise_draw();
    if (decision_noise == 0.0) return 0.0;
    return decision_noise * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
  endfunction

  // the reset opens: the integration starts from the follower's output
  always @(negedge rst1) begin
    start[1]  = offset_of(1, code1) * gain / (1.0 + gain);
    opened[1] = $realtime;
    noise[1]  = noise_draw();
  end
  always @(negedge rst2) begin
    start[2]  = offset_of(2, code2) * gain / (1.0 + gain);
    opened[2] = $realtime;
    noise[2]  = noise_draw();
  end

  // SENSE AND THE COMPARATOR
  // SENSE is the nulled amp's output; the comparator follows it after its delay, seen every
  // step_ns. With sampled set the loop stops and the bench calls decide() just before each
  // read instead, which runs long records some thousand times faster.
  real sense;
  bit  sampled = 1'b0;
  initial cmp = 1'b0;
  always begin
    #(step_ns);
    if (sampled) wait (!sampled);
    else begin
      if (!sig1) sense = output_of(1, sig1, rst1, code1, $realtime);
      else sense = output_of(2, sig2, rst2, code2, $realtime);
      cmp <= #(cmp_delay) (sense > cmp_offset);
    end
  end

  // The comparator's output now: SENSE as it was one comparator delay ago. The state of the
  // switches and codes must not have moved within that delay.
  task automatic decide();
    realtime seen;
    seen = $realtime - cmp_delay;
    if (!sig1) sense = output_of(1, sig1, rst1, code1, seen);
    else sense = output_of(2, sig2, rst2, code2, seen);
    cmp = (sense > cmp_offset);
  endtask

  // LOADING
  // The parameter file holds lines "name value", "trim code d8 offset" and "anchor amp code
  // offset", and comments from "#" to the end of a line. The eight named figures must be
  // present and all 512 table entries given. Anchors are optional, but an amp that has any
  // has exactly two below code 128 and two at or above it. Anything else stops the run.
  task automatic load_parameters(input string path);
    int fd, count, code, d8, amp, side;
    string name;
    real value;
    bit [511:0] given;
    bit [7:0] named;
    int anchors[1:2][0:1];  // anchors read on each side of code 128
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "no parameter file %s", path);
    given = '0;
    named = '0;
    decision_noise = 0.0;
    for (amp = 1; amp <= 2; amp++) begin
      anchors[amp][0] = 0;
      anchors[amp][1] = 0;
      anchored[amp] = 1'b0;
      signal_shift[amp] = 0.0;
      signal_slope[amp] = 0.0;
    end
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s", name);
      if (count != 1) break;
      if (name.substr(0, 0) == "#") begin
        count = $fgets(name, fd);  // a comment runs to the end of its line
      end else if (name == "trim") begin
        count = $fscanf(fd, "%d %d %f", code, d8, value);
        if (count != 3 || code < 0 || code > 255 || d8 < 0 || d8 > 1)
          $fatal(1, "garbled trim line in %s", path);
        trim[d8*256+code] = value;
        given[d8*256+code] = 1'b1;
      end else if (name == "anchor") begin
        count = $fscanf(fd, "%d %d %f", amp, code, value);
        if (count != 3 || amp < 1 || amp > 2 || code < 0 || code > 255)
          $fatal(1, "garbled anchor line in %s", path);
        side = code >= 128;
        if (anchors[amp][side] == 2) $fatal(1, "more than two anchors of amp %0d on one side in %s", amp, path);
        anchor_code[amp][2*side + anchors[amp][side]] = code;
        anchor_offset[amp][2*side + anchors[amp][side]] = value;
        anchors[amp][side]++;
      end else begin
        count = $fscanf(fd, "%f", value);
        if (count != 1) $fatal(1, "no value for %s in %s", name, path);
        if (name == "vos_mid1") begin vos_mid[1] = value; named[0] = 1'b1; end
        else if (name == "vos_mid2") begin vos_mid[2] = value; named[1] = 1'b1; end
        else if (name == "gain") begin gain = value; named[2] = 1'b1; end
        else if (name == "ugb") begin ugb = value; named[3] = 1'b1; end
        else if (name == "cmp_offset") begin cmp_offset = value; named[4] = 1'b1; end
        else if (name == "cmp_delay") begin cmp_delay = value * 1e9; named[5] = 1'b1; end
        else if (name == "swing_high") begin swing_high = value; named[6] = 1'b1; end
        else if (name == "swing_low") begin swing_low = value; named[7] = 1'b1; end
        else if (name == "signal_shift1") signal_shift[1] = value;
        else if (name == "signal_shift2") signal_shift[2] = value;
        else if (name == "signal_slope1") signal_slope[1] = value;
        else if (name == "signal_slope2") signal_slope[2] = value;
        else if (name == "decision_noise") begin
          if (value < 0.0) $fatal(1, "negative decision_noise in %s", path);
          decision_noise = value;
        end
        else $fatal(1, "unknown parameter %s in %s", name, path);
      end
    end
    $fclose(fd);
    if (named != '1) $fatal(1, "parameters missing in %s (found %b)", path, named);
    if (given != '1) $fatal(1, "the trim table in %s is not complete", path);
    // the table is taken relative to code 128, D8 = 0
    value = trim[128];
    for (int i = 0; i < 512; i++) trim[i] = trim[i] - value;

    // each side's two anchors in rising code, at two distinct table values
    for (amp = 1; amp <= 2; amp++) begin
      if (anchors[amp][0] + anchors[amp][1] == 0) continue;
      if (anchors[amp][0] != 2 || anchors[amp][1] != 2)
        $fatal(1, "amp %0d has %0d anchors below code 128 and %0d above in %s", amp,
               anchors[amp][0], anchors[amp][1], path);
      for (side = 0; side < 2; side++) begin
        if (anchor_code[amp][2*side] > anchor_code[amp][2*side+1]) begin
          code = anchor_code[amp][2*side];
          anchor_code[amp][2*side] = anchor_code[amp][2*side+1];
          anchor_code[amp][2*side+1] = code;
          value = anchor_offset[amp][2*side];
          anchor_offset[amp][2*side] = anchor_offset[amp][2*side+1];
          anchor_offset[amp][2*side+1] = value;
        end
        if (trim[anchor_code[amp][2*side]] == trim[anchor_code[amp][2*side+1]])
          $fatal(1, "amp %0d: anchors %0d and %0d have one table value in %s", amp,
                 anchor_code[amp][2*side], anchor_code[amp][2*side+1], path);
      end
      anchored[amp] = 1'b1;
    end
  endtask

  // TEMPERATURE
  // Parameter sets at several temperatures, loaded in rising order with load_temperature.
  // set_temperature moves every parameter and table entry on a straight line between the two
  // sets around the given temperature; outside the loaded span the run stops, because the
  // model has nothing to extrapolate from. Anchors and the signal role's relation keep the
  // last file's values.
  localparam int POINTS = 16;
  int  points = 0;
  real temperature;              // (C), as last set
  real point_temperature[0:POINTS-1];
  real point_trim[0:POINTS-1][0:511];
  real point_vos_mid[0:POINTS-1][1:2];
  real point_gain[0:POINTS-1];
  real point_ugb[0:POINTS-1];
  real point_cmp_offset[0:POINTS-1];
  real point_cmp_delay[0:POINTS-1];
  real point_swing_high[0:POINTS-1];
  real point_swing_low[0:POINTS-1];
  real point_decision_noise[0:POINTS-1];

  task automatic load_temperature(input string path, input real degrees);
    if (points == POINTS) $fatal(1, "more than %0d temperatures", POINTS);
    if (points > 0 && degrees <= point_temperature[points-1])
      $fatal(1, "temperature %.2f C of %s is not above the one before", degrees, path);
    load_parameters(path);
    point_temperature[points] = degrees;
    for (int i = 0; i < 512; i++) point_trim[points][i] = trim[i];
    point_vos_mid[points][1] = vos_mid[1];
    point_vos_mid[points][2] = vos_mid[2];
    point_gain[points] = gain;
    point_ugb[points] = ugb;
    point_cmp_offset[points] = cmp_offset;
    point_cmp_delay[points] = cmp_delay;
    point_swing_high[points] = swing_high;
    point_swing_low[points] = swing_low;
    point_decision_noise[points] = decision_noise;
    points++;
  endtask

  function automatic real between(input real low, input real high, input real weight);
    return low + (high - low) * weight;
  endfunction

  task automatic set_temperature(input real degrees);
    int k;
    real w;
    if (points < 2) $fatal(1, "set_temperature needs at least two loaded temperatures");
    if (degrees < point_temperature[0] || degrees > point_temperature[points-1])
      $fatal(1, "temperature %.2f C is outside the loaded %.2f to %.2f C", degrees,
             point_temperature[0], point_temperature[points-1]);
    k = 0;
    while (k < points - 2 && degrees > point_temperature[k+1]) k++;
    w = (degrees - point_temperature[k]) / (point_temperature[k+1] - point_temperature[k]);
    for (int i = 0; i < 512; i++) trim[i] = between(point_trim[k][i], point_trim[k+1][i], w);
    vos_mid[1] = between(point_vos_mid[k][1], point_vos_mid[k+1][1], w);
    vos_mid[2] = between(point_vos_mid[k][2], point_vos_mid[k+1][2], w);
    gain = between(point_gain[k], point_gain[k+1], w);
    ugb = between(point_ugb[k], point_ugb[k+1], w);
    cmp_offset = between(point_cmp_offset[k], point_cmp_offset[k+1], w);
    cmp_delay = between(point_cmp_delay[k], point_cmp_delay[k+1], w);
    swing_high = between(point_swing_high[k], point_swing_high[k+1], w);
    swing_low = between(point_swing_low[k], point_swing_low[k+1], w);
    decision_noise = between(point_decision_noise[k], point_decision_noise[k+1], w);
    temperature = degrees;
  endtask
endmodule

`default_nettype wire
