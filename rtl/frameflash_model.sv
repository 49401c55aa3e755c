// Real-number model of frameflash_core: ladder thresholds, track path, L1 regeneration and the XOR encoder.
module frameflash_model (
  input  real        vinp,   // V, at the pin
  input  real        vinn,
  input  logic       clk,    // CLKP-CLKN > 0 is 1; L1 tracks while clk is high and samples on its falling edge
  input  logic       pd,     // high in power-down
  output logic [3:0] d,      // binary code, MSB first (DP-DN > 0 is 1)
  output logic       bias_ok // the bias block's BIAS_OK: low in power-down, high once the bias has released
);

  timeunit 1ps;
  timeprecision 1fs;

  localparam real SECOND = 1e12;  // time units a second
  localparam int  SLICES = 15;

  // PARAMETERS
  // Read at time 0 from the "name value" file given by +model_params=FILE, in V and s. The
  // defaults are the tt figures (1.80 V, 27 C) that the model bench, python/model.py, wrote
  // in a `signoff sim` run with the extracted slice.
  real threshold [1:SLICES];  // differential input at which slice k flips
  real preamp_gain;           // preamplifier gain near its threshold
  real preamp_limit;          // preamplifier output at full steering, approached as tanh
  real preamp_tau;            // preamplifier output pole
  real track_gain;            // L1 gain on the preamplifier output while tracking
  real swing;                 // L1 output at full steering
  real track_tau;             // L1 output pole while tracking, the clock running
  real aperture;              // clk edge to the end of the slices' track
  real regen_tau;             // L1 regeneration time constant
  real resolve_v;             // L1 level at which a decision counts as taken
  real clk_to_q;              // clk falling to the output code
  real bias_settle;           // PD falling to valid codes
  real bias_release;          // PD falling to BIAS_OK rising
  real hysteresis;            // input-referred threshold step between L2's two states

  task automatic set_defaults();
    threshold = '{-0.43586, -0.37368, -0.31141, -0.24908, -0.18676, -0.12446, -0.06220, 0.00000,
                  0.06221, 0.12446, 0.18675, 0.24906, 0.31137, 0.37363, 0.43587};
    preamp_gain  = 2.593;
    preamp_limit = 0.6001;
    preamp_tau   = 230.3e-12;
    track_gain   = 1.326;
    swing        = 0.2987;
    track_tau    = 157.0e-12;
    aperture     = 386.0e-12;
    regen_tau    = 93.7e-12;
    resolve_v    = 0.1493;
    clk_to_q     = 430.2e-12;
    bias_settle  = 51.19e-9;
    bias_release = 56.29e-9;
    hysteresis   = 1.53e-3;
  endtask

  // PARAMETER FILE
  // Every name must be known, appear once and carry one number, so a slip stops the run.
  // Lines that start with # are comments.
  localparam int NAMES = SLICES + 13;

  function automatic bit is_number(string word);
    bit digit = 0;
    for (int i = 0; i < word.len(); i++) begin
      if (word[i] >= "0" && word[i] <= "9") digit = 1;
      else if (!(word[i] == "+" || word[i] == "-" || word[i] == "." || word[i] == "e" || word[i] == "E")) return 0;
    end
    return digit;
  endfunction

  logic [NAMES-1:0] seen;  // parameters read from the file

  function automatic string name_of(int slot);
    case (slot - SLICES)
      0: return "preamp_gain";
      1: return "preamp_limit";
      2: return "preamp_tau";
      3: return "track_gain";
      4: return "swing";
      5: return "track_tau";
      6: return "aperture";
      7: return "regen_tau";
      8: return "resolve_v";
      9: return "clk_to_q";
      10: return "bias_settle";
      11: return "bias_release";
      12: return "hysteresis";
      default: return $sformatf("threshold_%0d", slot + 1);
    endcase
  endfunction

  task automatic set_parameter(string path, string name, real value);
    int index, slot;
    slot = -1;
    if ($sscanf(name, "threshold_%d", index) == 1 && index >= 1 && index <= SLICES
        && name == $sformatf("threshold_%0d", index)) begin
      threshold[index] = value;
      slot = index - 1;
    end
    else if (name == "preamp_gain") begin preamp_gain = value; slot = SLICES; end
    else if (name == "preamp_limit") begin preamp_limit = value; slot = SLICES + 1; end
    else if (name == "preamp_tau") begin preamp_tau = value; slot = SLICES + 2; end
    else if (name == "track_gain") begin track_gain = value; slot = SLICES + 3; end
    else if (name == "swing") begin swing = value; slot = SLICES + 4; end
    else if (name == "track_tau") begin track_tau = value; slot = SLICES + 5; end
    else if (name == "aperture") begin aperture = value; slot = SLICES + 6; end
    else if (name == "regen_tau") begin regen_tau = value; slot = SLICES + 7; end
    else if (name == "resolve_v") begin resolve_v = value; slot = SLICES + 8; end
    else if (name == "clk_to_q") begin clk_to_q = value; slot = SLICES + 9; end
    else if (name == "bias_settle") begin bias_settle = value; slot = SLICES + 10; end
    else if (name == "bias_release") begin bias_release = value; slot = SLICES + 11; end
    else if (name == "hysteresis") begin hysteresis = value; slot = SLICES + 12; end
    else $fatal(1, "frameflash_model: %s: unknown parameter '%s'", path, name);
    if (seen[slot]) $fatal(1, "frameflash_model: %s: '%s' appears twice", path, name);
    seen[slot] = 1;
  endtask

  string path, line, number, word_0, word_1;
  int file, count;
  bit inside_word;
  real value;

  task automatic read_parameters();
    if (!$value$plusargs("model_params=%s", path)) return;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "frameflash_model: cannot open %s", path);
    seen = '0;
    while ($fgets(line, file) != 0) begin
      count = 0;
      inside_word = 0;
      word_0 = "";
      word_1 = "";
      for (int i = 0; i < line.len(); i++) begin
        if (line[i] == 8'd32 || line[i] == 8'd9 || line[i] == 8'd10 || line[i] == 8'd13) inside_word = 0;  // blank
        else begin
          if (!inside_word) count += 1;
          inside_word = 1;
          if (count == 1) word_0 = {word_0, line.substr(i, i)};
          if (count == 2) word_1 = {word_1, line.substr(i, i)};
        end
      end
      if (count == 0 || word_0.substr(0, 0) == "#") continue;
      if (count != 2 || !is_number(word_1) || $sscanf(word_1, "%f", value) != 1)
        $fatal(1, "frameflash_model: %s: expected 'name value', got '%s'", path, line);
      set_parameter(path, word_0, value);
    end
    $fclose(file);
    for (int i = 0; i < NAMES; i++)
      if (!seen[i]) $fatal(1, "frameflash_model: %s lacks %s", path, name_of(i));
    if (!(preamp_tau > 0 && track_tau > 0 && regen_tau > 0 && resolve_v > 0 && swing > 0 && preamp_limit > 0
          && aperture >= 0 && clk_to_q > 0 && bias_settle >= 0 && bias_release >= 0 && hysteresis >= 0))
      $fatal(1, "frameflash_model: a time constant, level or delay in %s is out of range", path);
  endtask

  // SLICE OFFSETS
  // +offset_sigma=VOLTS draws each slice's input-referred offset from a normal distribution
  // with the seed of +seed=N; +offset_sigma_outer=VOLTS gives slices 1 and 15 their own sigma
  // (offset_sigma without it). The generator is written out (splitmix64 and Box-Muller) so that
  // Icarus and Verilator draw the same offsets.
  real offset [1:SLICES];
  real offset_sigma, offset_sigma_outer;
  longint unsigned state;
  int seed;

  function automatic real uniform();
    longint unsigned z;
    state += 64'h9E3779B97F4A7C15;
    z = state;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    z = z ^ (z >> 31);
    return (real'(z >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  task automatic draw_offsets();
    offset_sigma = 0.0;
    seed = 1;
    void'($value$plusargs("offset_sigma=%f", offset_sigma));
    offset_sigma_outer = offset_sigma;
    void'($value$plusargs("offset_sigma_outer=%f", offset_sigma_outer));
    void'($value$plusargs("seed=%d", seed));
    state = longint'(seed);
    for (int k = 1; k <= SLICES; k++)
      offset[k] = (k == 1 || k == SLICES ? offset_sigma_outer : offset_sigma)
                  * $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * 3.141592653589793 * uniform());
  endtask

  // TRACK PATH
  // Slice k's preamplifier steers its input onto a pole with a soft limit, and L1 follows its
  // clipped output onto a second pole while tracking:
  //   dp/dt = (preamp_limit tanh(preamp_gain (vin - threshold + offset) / preamp_limit) - p) / preamp_tau
  //   dy/dt = (clip(track_gain p, swing) - y) / track_tau
  // The input holds between its events, and each event advances both poles by their exact
  // solution. The pairs leave full steering gradually, and near zero the tanh follows the
  // transistors' preamplifier outputs about three times as closely as a clip at the same gain
  // and limit.
  real vin;                 // differential input since the last event
  real preamp [1:SLICES];   // preamplifier outputs
  real latch [1:SLICES];    // L1 outputs
  realtime last;
  logic tracking;

  function automatic real magnitude(real v);
    return v < 0 ? -v : v;
  endfunction

  function automatic real clip(real v, real limit);
    return v > limit ? limit : (v < -limit ? -limit : v);
  endfunction

  function automatic real steer(int k, real v);
    return preamp_limit * $tanh(preamp_gain * (v - threshold[k] + offset[k]) / preamp_limit);
  endfunction

  // Share of a preamplifier step that has reached L1 after `span`, for two poles in cascade.
  function automatic real cascade(real span, real decay_p, real decay_l);
    if (magnitude(preamp_tau - track_tau) < 1e-6 * track_tau) return span / track_tau * decay_l;
    return preamp_tau / (preamp_tau - track_tau) * (decay_p - decay_l);
  endfunction

  // L1 over `span` from a preamplifier output p0 that settles toward `drive`, with L1's target
  // on one side of its clip levels throughout, the side of p at the middle of the span.
  task automatic settle_latch(int k, real span, real p0, real middle, real drive, real decay_p, real decay_l);
    real target;
    if (magnitude(track_gain * middle) <= swing) begin
      target = track_gain * drive;
      latch[k] = target + (latch[k] - target) * decay_l + track_gain * (p0 - drive) * cascade(span, decay_p, decay_l);
    end else begin
      target = middle > 0 ? swing : -swing;
      latch[k] = target + (latch[k] - target) * decay_l;
    end
  endtask

  // p moves monotonically toward drive, so it crosses each clip level of L1's target
  // (+-swing/track_gain) at most once in a step. The step is split there.
  task automatic follow(int k, real step, real decay_p, real decay_l);
    real drive, p0, level, at, first, second, start, stop, span;
    drive = steer(k, vin);
    p0 = preamp[k];
    preamp[k] = drive + (p0 - drive) * decay_p;
    if (!tracking) return;
    first = step;
    second = step;
    for (int side = -1; side <= 1; side += 2) begin
      level = side * swing / track_gain;
      if ((p0 - level) * (drive - level) < 0) begin
        at = preamp_tau * $ln((p0 - drive) / (level - drive));
        if (at > 0 && at < first) begin second = first; first = at; end
        else if (at > 0 && at < second) second = at;
      end
    end
    if (first >= step) begin
      settle_latch(k, step, p0, 0.5 * (p0 + preamp[k]), drive, decay_p, decay_l);
      return;
    end
    start = 0;
    for (int part = 0; part < 3; part++) begin
      stop = part == 0 ? first : (part == 1 ? second : step);
      span = stop - start;
      if (span > 0)
        settle_latch(k, span, drive + (p0 - drive) * $exp(-start / preamp_tau),
                     drive + (p0 - drive) * $exp(-(start + 0.5 * span) / preamp_tau), drive,
                     $exp(-span / preamp_tau), $exp(-span / track_tau));
      start = stop;
    end
  endtask

  task automatic advance();
    real step, decay_p, decay_l;
    step = ($realtime - last) / SECOND;
    last = $realtime;
    if (step <= 0) return;
    decay_p = $exp(-step / preamp_tau);
    decay_l = $exp(-step / track_tau);
    for (int k = 1; k <= SLICES; k++) follow(k, step, decay_p, decay_l);
  endtask

  initial begin
    set_defaults();
    read_parameters();
    draw_offsets();
    last = 0;
    tracking = 1'b1;
    vin = vinp - vinn;
    for (int k = 1; k <= SLICES; k++) begin
      preamp[k] = steer(k, vin);
      latch[k] = clip(track_gain * preamp[k], swing);
    end
  end

  always @(vinp, vinn) begin
    advance();
    vin = vinp - vinn;
  end

  // SAMPLING AND REGENERATION
  // L1 follows its poles until `aperture` after each clk edge. On transistors the decisions
  // still follow the input after the slices' clock has crossed (about 90 ps at tt), so the
  // model bench takes aperture from every slice's decisions on a clocked sine and on ramps,
  // not from the clock.
  // On the fall L1 stops tracking and regenerates from its level y as |y| exp(t / regen_tau),
  // and the decision counts once it reaches resolve_v. L2 closes on the next rise and
  // regenerates a late decision further through the high phase, so a decision taken within
  // the whole period reaches rank G with the right sign. One still unresolved at the next
  // fall leaves L2 at its previous state, and that bit is wrong. At 500 MS/s a decision comes
  // out late only within some tens of uV of a threshold and wrong only within some tens of
  // nV, so a late one still gives the right code, as the transistor ramp shows (every code,
  // no transition error).
  localparam real NEVER = 1e30;
  logic [SLICES:1] decision;     // L1 sign of the last sample
  real decided_after [1:SLICES]; // s from the sample to resolve_v
  logic [SLICES:1] thermometer;  // L2 outputs
  realtime sampled_at, closed_at;
  int late_decisions, wrong_decisions;

  initial begin
    decision = '0;
    thermometer = '0;
    sampled_at = 0;
    closed_at = 0;
    late_decisions = 0;
    wrong_decisions = 0;
    for (int k = 1; k <= SLICES; k++) decided_after[k] = 0.0;
  end

  // L2 still holds the previous decision as L1 starts to regenerate, and its coupling pushes
  // L1 toward that decision. The push is the measured hysteresis, taken through the static
  // gains from the input to L1.
  task automatic take_sample();
    real level, pushed;
    advance();
    tracking = 1'b0;
    sampled_at = $realtime;
    for (int k = 1; k <= SLICES; k++) begin
      pushed = latch[k] + (thermometer[k] ? 0.5 : -0.5) * hysteresis * preamp_gain * track_gain;
      level = magnitude(pushed);
      decision[k] = pushed > 0;
      decided_after[k] = level >= resolve_v ? 0.0 : (level > 0 ? regen_tau * $ln(resolve_v / level) : NEVER);
      latch[k] = decision[k] ? swing : -swing;
    end
  endtask

  // At the fall after the sample, L2 has held since closed_at and rank G closes. The slices'
  // clock reaches rank G as it reaches the slices, so a decision has until the next sample.
  task automatic close_rank_g();
    real low, period;
    low = (closed_at - sampled_at) / SECOND;
    period = ($realtime - sampled_at) / SECOND + aperture;
    for (int k = 1; k <= SLICES; k++) begin
      if (decided_after[k] > period) wrong_decisions += 1;
      else begin
        if (decided_after[k] > low) late_decisions += 1;
        thermometer[k] = decision[k];
      end
    end
  endtask

  // ENCODER
  // The XOR equations of the transistor encoder, so a bubble gives the same code:
  // Gray bit 3 is T8, bit 2 T4^T12, bit 1 T2^T6^T10^T14, bit 0 the odd taps; binary by chain.
  function automatic logic [3:0] gray(logic [SLICES:1] t);
    return {t[8], t[4] ^ t[12], t[2] ^ t[6] ^ t[10] ^ t[14],
            t[1] ^ t[3] ^ t[5] ^ t[7] ^ t[9] ^ t[11] ^ t[13] ^ t[15]};
  endfunction

  function automatic logic [3:0] binary(logic [3:0] g);
    logic [3:0] b;
    b[3] = g[3];
    b[2] = b[3] ^ g[2];
    b[1] = b[2] ^ g[1];
    b[0] = b[1] ^ g[0];
    return b;
  endfunction

  // POWER-DOWN
  // Codes are invalid (4'bx) while PD is high and for bias_settle after it falls, and a sample
  // taken in that time stays invalid through the pipeline. Verilator keeps no unknown state,
  // so there an invalid code reads 0000. BIAS_OK is low while PD is high and rises
  // bias_release after PD falls. PD low at time zero counts as a bias that has long settled.
  realtime valid_from;
  logic sample_valid;
  int unsigned falls_of_pd;     // a release scheduled by an earlier fall of PD is dropped
  int unsigned released;

  initial begin
    valid_from = 0;
    sample_valid = 1'b0;
    d = 'x;
    bias_ok = 1'b0;
    falls_of_pd = 0;
    released = 0;
  end

  /* verilator lint_off ZERODLY */
  always @(pd) begin
    falls_of_pd += 1;
    if (pd !== 1'b0) begin
      valid_from = NEVER;
      d = 'x;
      bias_ok = 1'b0;
    end else if ($realtime == 0) begin
      valid_from = 0;
      bias_ok = 1'b1;
    end else begin
      valid_from = $realtime + bias_settle * SECOND;
      released <= #(bias_release * SECOND) falls_of_pd;
    end
  end
  /* verilator lint_on ZERODLY */

  always @(released)
    if (released == falls_of_pd && pd === 1'b0) bias_ok = 1'b1;

  // PIPELINE
  // As clk falls, rank G closes on L2 and rank B opens and shows that code clk_to_q later.
  // The slices take the next sample `aperture` after the fall.
  logic [3:0] code;
  logic code_valid;
  event code_shown;

  // The delays below come from the parameter file, so Verilator cannot see that they are
  // never zero.
  /* verilator lint_off ZERODLY */

  // A fall counts only after a rise, so the first level that clk takes is not a sample.
  logic clock_high;

  initial clock_high = 1'b0;

  always @(posedge clk) begin
    clock_high = clk === 1'b1;
    #(aperture * SECOND);
    advance();
    tracking = 1'b1;
    closed_at = $realtime;
  end

  always @(negedge clk) begin
    if (clock_high) begin
      clock_high = 1'b0;
      close_rank_g();
      code = binary(gray(thermometer));
      code_valid = sample_valid;
      -> code_shown;
      #(aperture * SECOND);
      take_sample();
      sample_valid = pd === 1'b0 && $realtime >= valid_from;
    end
  end

  always @(code_shown) begin
    #(clk_to_q * SECOND);
    d = code_valid && pd === 1'b0 ? code : 'x;
  end
  /* verilator lint_on ZERODLY */

endmodule
