// Record bench of frameflash_model: a sine or an input staircase through the source's pole.
module model_tb;

  timeunit 1ps;
  timeprecision 1fs;

  localparam real SECOND = 1e12;     // time units a second
  localparam real PI = 3.141592653589793;
  localparam real COMMON_MODE = 1.2;
  localparam real EDGE = 50e-12;     // clock edge of the transistor benches, crossing at its middle
  localparam real READ_AHEAD = 100e-12;  // codes are read this long before each falling edge
  localparam real STEP = 10e-12;     // input update

  // RECORD
  // +record=sine: amplitude*sin(2 pi cycles/count rate t + phase), as the sine deck's source.
  // +record=ramp: the ramp deck's staircase, one step a sample from `start`, moved between 5 %
  // and 10 % of each period. Both reach the pins through source_tau, the pole of the 50 Ohm
  // sources on the pins' capacitance.
  string record, out_path;
  real rate, period, amplitude, phase, frequency, source_tau, start, step;
  int count, cycles, warm, steps, out, edges;

  real pin, held;
  real vinp, vinn;
  logic clk, pd, bias_ok;
  logic [3:0] d;

  frameflash_model model (.vinp, .vinn, .clk, .pd, .d, .bias_ok);

  function automatic real source(real t);
    real index, share;
    if (record == "sine") return amplitude * $sin(2.0 * PI * frequency * t + phase);
    share = (t / period - $floor(t / period) - 0.05) / 0.05;
    share = share < 0 ? 0 : (share > 1 ? 1 : share);
    index = $floor(t / period) - warm - 1 + share;
    index = index < 0 ? 0 : (index > steps - 1 ? steps - 1 : index);
    return start + step * (index + 0.5);
  endfunction

  // The pin follows the source through one pole; the source is taken as linear over each half
  // step, for which the pole's response is exact.
  function automatic real follow(real value, real t, real span);
    real slope, decay;
    slope = (source(t + span) - source(t)) / span;
    decay = $exp(-span / source_tau);
    return source(t + span) - slope * source_tau + (value - source(t) + slope * source_tau) * decay;
  endfunction

  function automatic real require_real(string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "model_tb: +%s is missing", name);
    return value;
  endfunction

  function automatic int require_int(string name);
    int value;
    if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "model_tb: +%s is missing", name);
    return value;
  endfunction

  initial begin
    if (!$value$plusargs("record=%s", record) || !(record == "sine" || record == "ramp"))
      $fatal(1, "model_tb: +record must be sine or ramp");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_tb: +out is missing");
    rate = require_real("rate");
    source_tau = require_real("source_tau");
    warm = require_int("warm");
    period = 1.0 / rate;
    if (record == "sine") begin
      count = require_int("count");
      cycles = require_int("cycles");
      amplitude = require_real("amplitude");
      phase = require_real("phase_deg") * PI / 180.0;
      frequency = real'(cycles) / count * rate;
    end else begin
      steps = require_int("steps");
      start = require_real("start");
      step = require_real("step");
      count = steps;
    end
    edges = warm + count + 3;
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "model_tb: cannot write %s", out_path);
  end

  // The delays below follow the plusargs, so Verilator cannot see that they are never zero.
  /* verilator lint_off ZERODLY */

  // CLOCK AND POWER-DOWN
  // As in the transistor decks: the clock crosses high at 25 ps and low half a period later.
  initial begin
    pd = 1'b0;
    clk = 1'b0;
    #(0.5 * EDGE * SECOND);
    forever begin
      clk = 1'b1;
      #(0.5 * period * SECOND);
      clk = 1'b0;
      #(0.5 * period * SECOND);
    end
  end

  // INPUT
  initial begin
    real t;
    t = 0;
    pin = source(0);
    forever begin
      held = follow(pin, t, 0.5 * STEP);
      vinp = COMMON_MODE + 0.5 * held;
      vinn = COMMON_MODE - 0.5 * held;
      pin = follow(held, t + 0.5 * STEP, 0.5 * STEP);
      t += STEP;
      #(STEP * SECOND);
    end
  end

  // CODES
  // One line a falling edge: its index, the source there, and the code read just before it.
  // The last line counts the model's late and wrong decisions.
  initial begin
    real edge_time;
    for (int n = 0; n < edges; n++) begin
      edge_time = (n + 0.5) * period + 0.5 * EDGE;
      #((edge_time - READ_AHEAD) * SECOND - $realtime);
      $fdisplay(out, "%0d %.9e %b", n, source(edge_time), d);
    end
    $fdisplay(out, "# decisions late %0d wrong %0d", model.late_decisions, model.wrong_decisions);
    $fclose(out);
    $finish;
  end
  /* verilator lint_on ZERODLY */

endmodule
