// Self-checking testbench of the wake-up sequencer driving the converter's model.
`timescale 1ns / 1ps

module tb_wake_seq;

  // CLOCKS
  // The sampling clock rises 0.25 ns into each 2 ns period, and codes are read in the middle
  // of its high phase, so no read or sample falls on a SEQCLK edge.
  localparam real SEQ_PERIOD    = 10.0;     // 100 MHz SEQCLK
  localparam real SAMPLE_PERIOD = 2.0;      // 500 MS/s
  localparam real SAMPLE_DELAY  = 0.25;
  localparam real READ_DELAY    = SAMPLE_PERIOD / 4;
  localparam real SAME_TIME     = 0.0005;   // ns, below the 1 ps resolution

  // INPUT STEPS
  localparam real STEP_DELAY  = 0.6;        // ns after the sampling clock falls
  localparam real STEP_RAMP   = 0.2;
  localparam int  RAMP_POINTS = 10;
  localparam real COMMON_MODE = 1.2;
  localparam real OUTER_WIDTH = 0.0625;     // V, code 0 below and code 15 above, one LSB wide

  // The datasheet's recommended WAKE_COUNT, with which the bias has settled within 1 % before
  // READY at every corner. Smaller counts raise READY while it may still be settling.
  localparam int RECOMMENDED_COUNT = 13;

  // SEQCLK edges on which the synchronised bias_ok must be high in a row before READY may
  // rise. The bench holds its own copy so that a change to the sequencer's is caught.
  localparam int QUALIFY_EDGES = 4;

  // Codes checked in each wake at the least, which a wake misses only if READY fell early or
  // the code reads stopped.
  localparam int LEAST_CODES = 40;

  logic       seqclk = 1'b0;
  logic       clk = 1'b0;
  logic       rst_n;
  logic       en = 1'b0;
  logic       bias_ok = 1'b1;
  logic [3:0] wake_count = 4'd0;
  logic       pd, ready;
  logic [3:0] d;
  real        vinp, vinn;

  wake_seq sequencer (
      .seqclk    (seqclk),
      .rst_n     (rst_n),
      .en        (en),
      .bias_ok   (bias_ok),
      .wake_count(wake_count),
      .pd        (pd),
      .ready     (ready)
  );

  frameflash_model converter (
      .vinp(vinp),
      .vinn(vinn),
      .clk (clk),
      .pd  (pd),
      .d   (d)
  );

  always #(SEQ_PERIOD / 2) seqclk = ~seqclk;

  initial begin
    #(SAMPLE_DELAY);
    forever begin
      clk = 1'b1;
      #(SAMPLE_PERIOD / 2);
      clk = 1'b0;
      #(SAMPLE_PERIOD / 2);
    end
  end

  // MODEL PARAMETERS
  // The bench reads the file that the model reads, for the model's own thresholds, its bias
  // settling time and the two delays that the input steps and code reads must clear.
  real bias_settle;            // ns
  real aperture;               // ns from the sampling clock's fall to the slices' sample
  real clk_to_q;               // ns from the sampling clock's fall to a new code
  real threshold[1:15];        // V of differential input

  task automatic read_model_parameters();
    string path, line, name;
    int    file, index;
    real   value;
    bit    seen[0:17];
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "no +model_params=FILE given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    foreach (seen[i]) seen[i] = 0;
    while ($fgets(line, file)) begin
      if ($sscanf(line, "%s", name) != 1 || name.substr(0, 0) == "#") continue;
      if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "%s: unreadable line %s", path, line);
      index = -1;
      if (name == "bias_settle") index = 0;
      if (name == "aperture") index = 1;
      if (name == "clk_to_q") index = 2;
      for (int k = 1; k <= 15; k++) if (name == $sformatf("threshold_%0d", k)) index = 2 + k;
      if (index < 0) continue;
      if (seen[index]) $fatal(1, "%s: %s given twice", path, name);
      seen[index] = 1;
      case (index)
        0: bias_settle = value * 1e9;
        1: aperture = value * 1e9;
        2: clk_to_q = value * 1e9;
        default: threshold[index - 2] = value;
      endcase
    end
    $fclose(file);
    foreach (seen[i]) if (!seen[i]) $fatal(1, "%s lacks bias_settle, aperture, clk_to_q or a threshold", path);
    if (aperture >= STEP_DELAY || clk_to_q >= SAMPLE_PERIOD / 2 + READ_DELAY)
      $fatal(1, "%s: aperture %.3f ns or clk_to_q %.3f ns too long for the input steps and reads",
             path, aperture, clk_to_q);
  endtask

  function automatic logic [3:0] ideal_code(input real differential);
    int code = 0;
    for (int k = 1; k <= 15; k++) if (differential > threshold[k]) code++;
    return code[3:0];
  endfunction

  // INPUT
  // A staircase with one level a sample, taking every code in turn seven apart (0, 7, 14, 5,
  // ...), so a code shown one or more samples early or late is wrong. Each level lies a
  // quarter to three quarters of the way between the model's thresholds around its code,
  // and each step is a 0.2 ns ramp that starts 0.6 ns after the sampling clock falls, past
  // the slices' sample, so the model's track path has settled on it by the next one.
  int steps = 0;

  function automatic real level(input int step);
    int  code  = (7 * step) % 16;
    real share = 0.25 + 0.05 * ((5 * step) % 11);
    real low   = code == 0 ? threshold[1] - OUTER_WIDTH : threshold[code];
    real high  = code == 15 ? threshold[15] + OUTER_WIDTH : threshold[code + 1];
    return low + share * (high - low);
  endfunction

  task automatic set_input(input real differential);
    vinp = COMMON_MODE + differential / 2.0;
    vinn = COMMON_MODE - differential / 2.0;
  endtask

  always @(negedge clk) begin
    real from, to;
    #(STEP_DELAY);
    from = vinp - vinn;
    to   = level(steps);
    steps++;
    for (int point = 1; point <= RAMP_POINTS; point++) begin
      set_input(from + (to - from) * point / RAMP_POINTS);
      if (point < RAMP_POINTS) #(STEP_RAMP / RAMP_POINTS);
    end
  end

  // CHECKS
  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 40) $display("%t: FAIL %s", $realtime, what);
    end
  endtask

  function automatic bit same_time(input real a, input real b);
    return (a - b < SAME_TIME) && (b - a < SAME_TIME);
  endfunction

  // EVENT TIMES
  real pd_fell = -1.0, pd_rose = -1.0, ready_rose = -1.0, ready_fell = -1.0;

  always @(negedge pd) pd_fell = $realtime;
  always @(posedge pd) pd_rose = $realtime;
  always @(posedge ready) ready_rose = $realtime;
  always @(negedge ready) ready_fell = $realtime;

  // BIAS_OK AS THE SEQUENCER SEES IT
  // bias_ok through two flops on SEQCLK, cleared by reset as the sequencer's are, with the
  // edges at which this copy last rose and fell, the number of edges it has been high in a
  // row and the edge on which that run last reached QUALIFY_EDGES. The bench changes bias_ok
  // only between edges.
  logic bias_meta = 1'b0, bias_sync = 1'b0;
  int   bias_run = 0;
  real  bias_up_at = -1.0, bias_down_at = -1.0, qualified_at = -1.0;

  always @(posedge seqclk or negedge rst_n) begin
    if (rst_n !== 1'b1) begin
      bias_meta = 1'b0;
      bias_sync = 1'b0;
      bias_run  = 0;
    end else begin
      if (bias_meta && !bias_sync) bias_up_at = $realtime;
      if (!bias_meta && bias_sync) bias_down_at = $realtime;
      bias_sync = bias_meta;
      bias_meta = bias_ok;
      bias_run  = bias_sync ? bias_run + 1 : 0;
      if (bias_run == QUALIFY_EDGES) qualified_at = $realtime;
    end
  end

  // SEQUENCER MONITOR
  // The outputs move only on a SEQCLK rising edge or at reset, so they are judged at each
  // falling edge, once every change of the cycle has landed. READY must be high exactly while
  // PD is low, the count since PD fell has reached WAKE_COUNT and the synchronised bias_ok has
  // been high on the last QUALIFY_EDGES edges or more.
  logic was_ready = 1'b0;

  always @(negedge seqclk) begin
    bit  reached;
    real due;
    reached = pd === 1'b0 && $realtime - pd_fell > wake_count * SEQ_PERIOD;
    due     = qualified_at > pd_fell + wake_count * SEQ_PERIOD ? qualified_at
                                                               : pd_fell + wake_count * SEQ_PERIOD;
    check(!(ready === 1'b1 && pd !== 1'b0), "READY high while PD is not low");
    check(ready === (rst_n === 1'b1 && reached && bias_run >= QUALIFY_EDGES),
          $sformatf("READY %b, PD %b, synchronised BIAS_OK high %0d edges, %.1f ns since PD fell",
                    ready, pd, bias_run, $realtime - pd_fell));
    // $isunknown is applied to each output alone: Icarus 13 finds a known concatenation unknown.
    check(rst_n !== 1'b1 || !$isunknown(pd) && !$isunknown(ready),
          $sformatf("PD %b or READY %b unknown out of reset", pd, ready));
    if (ready === 1'b1 && was_ready !== 1'b1) begin
      check(same_time(ready_rose, due),
            $sformatf("READY rose %.3f ns after PD fell, WAKE_COUNT %0d, BIAS_OK qualified %.3f ns",
                      ready_rose - pd_fell, wake_count, qualified_at - pd_fell));
      if (wake_count >= RECOMMENDED_COUNT)
        check(ready_rose - pd_fell >= bias_settle,
              $sformatf("READY rose %.3f ns after PD fell, before the bias settles (%.1f ns)",
                        ready_rose - pd_fell, bias_settle));
    end
    if (ready === 1'b0 && was_ready === 1'b1 && pd === 1'b1)
      check(same_time(ready_fell, pd_rose),
            $sformatf("READY fell at %.3f ns, PD rose at %.3f ns", ready_fell, pd_rose));
    if (ready === 1'b0 && was_ready === 1'b1 && pd !== 1'b1)
      check(same_time(ready_fell, bias_down_at),
            $sformatf("READY fell at %.3f ns with PD low, synchronised BIAS_OK fell at %.3f ns",
                      ready_fell, bias_down_at));
    was_ready = ready;
  end

  // CODES
  // The code of the sample taken at one falling edge of the sampling clock is on d through
  // the high phase after the next falling edge, so a read in that phase belongs to the
  // sample before the latest.
  real taken[2];               // differential input at the latest falling edge and the one before
  real taken_at[2];
  int  codes_checked = 0;

  always @(negedge clk) begin
    taken[1]    = taken[0];
    taken_at[1] = taken_at[0];
    taken[0]    = vinp - vinn;
    taken_at[0] = $realtime;
  end

  always @(posedge clk) begin
    #(READ_DELAY);
    read_code();
  end

  task automatic read_code();
    logic [3:0] expected;
    if (rst_n !== 1'b1 || pd !== 1'b0 || pd_fell < 0.0) return;

    // The model's codes stay unknown while its bias settles, which shows that the settling
    // time the bench judges READY against is the one the model runs with.
    if ($realtime - pd_fell < bias_settle - READ_DELAY)
      check($isunknown(d), $sformatf("code %b %.1f ns after PD fell, bias still settling", d,
                                     $realtime - pd_fell));

    // Below the recommended count READY can come before the bias has settled, so codes are
    // checked there only on samples taken after it.
    if (ready !== 1'b1) return;
    if (wake_count < RECOMMENDED_COUNT && taken_at[1] - pd_fell < bias_settle) return;
    expected = ideal_code(taken[1]);
    codes_checked++;
    check(d === expected, $sformatf("code %b after READY, expected %b for %.4f V taken at %.3f ns",
                                    d, expected, taken[1], taken_at[1]));
  endtask

  // CASE STEPS
  task automatic cycles(input int count);
    repeat (count) @(posedge seqclk);
  endtask

  // Waits for a phase after the next SEQCLK rising edge and returns that edge's time.
  task automatic after_edge(input real phase, output real seq_rise);
    @(posedge seqclk);
    seq_rise = $realtime;
    #(phase);
  endtask

  task automatic set_en(input logic level, input real phase, output real seq_rise);
    after_edge(phase, seq_rise);
    en = level;
  endtask

  // With ready_high clear, READY is already low when EN falls and must stay so.
  task automatic power_down(input real phase, input bit ready_high);
    real seq_rise;
    set_en(1'b0, phase, seq_rise);
    cycles(2);
    #(SEQ_PERIOD / 2);
    check(pd === 1'b1 && same_time(pd_rose, seq_rise + 2 * SEQ_PERIOD),
          $sformatf("PD rose %.3f ns after the edge before EN fell, expected two cycles",
                    pd_rose - seq_rise));
    if (ready_high)
      check(ready === 1'b0 && same_time(ready_fell, pd_rose), "READY did not fall with PD");
    else check(ready === 1'b0 && ready_fell < seq_rise, "READY moved while EN fell");
    cycles(4);
  endtask

  // Called half a cycle after PD fell. READY is due on the later of the count's end and the
  // edge `qualify_end` cycles after PD fell on which bias_ok's run reaches QUALIFY_EDGES.
  task automatic wait_ready(input int count, input int qualify_end);
    int due = count > qualify_end ? count : qualify_end;
    if (due > 0) begin
      cycles(due);
      #(SEQ_PERIOD / 2);
    end
    check(ready === 1'b1 && same_time(ready_rose, pd_fell + due * SEQ_PERIOD),
          $sformatf("READY is %b, last rose %.3f ns after PD fell, WAKE_COUNT %0d, due %0d cycles",
                    ready, ready_rose - pd_fell, count, due));
  endtask

  // Holds EN long enough past the bias settling for codes to be checked below the
  // recommended count too.
  task automatic hold_after_ready(input int codes_before);
    cycles(20);
    check(ready === 1'b1, "READY fell while EN was high");
    check(codes_checked - codes_before >= LEAST_CODES,
          $sformatf("only %0d codes checked in the wake", codes_checked - codes_before));
  endtask

  // CASES
  task automatic wake(input int count, input real rise_phase, input real fall_phase);
    real seq_rise;
    int  codes_before = codes_checked;
    wake_count = count;
    set_en(1'b1, rise_phase, seq_rise);
    cycles(2);
    #(SEQ_PERIOD / 2);
    check(same_time(pd_fell, seq_rise + 2 * SEQ_PERIOD),
          $sformatf("PD fell %.3f ns after the edge before EN rose, expected two cycles",
                    pd_fell - seq_rise));
    wait_ready(count, 0);
    check(ready_rose - (seq_rise + rise_phase) <= (count + 2) * SEQ_PERIOD,
          $sformatf("READY %.3f ns after EN rose", ready_rose - (seq_rise + rise_phase)));
    hold_after_ready(codes_before);
    power_down(fall_phase, 1'b1);
  endtask

  // EN low for one SEQCLK cycle, `after` cycles past PD falling, restarts the count.
  task automatic en_pulse(input int count, input int after);
    real seq_rise, low_edge;
    int  codes_before;
    wake_count = count;
    set_en(1'b1, 3.3, seq_rise);
    cycles(2 + after);
    low_edge = $realtime;
    #(4.4);
    check(same_time(pd_fell, seq_rise + 2 * SEQ_PERIOD), "PD did not fall two cycles after EN rose");
    en = 1'b0;
    #(SEQ_PERIOD);
    en = 1'b1;
    codes_before = codes_checked;
    cycles(1);
    #(SEQ_PERIOD / 2);
    check(pd === 1'b1 && ready === 1'b0 && same_time(pd_rose, low_edge + 2 * SEQ_PERIOD),
          $sformatf("PD %b, READY %b two cycles after EN fell", pd, ready));
    cycles(1);
    #(SEQ_PERIOD / 2);
    check(pd === 1'b0 && same_time(pd_fell - pd_rose, SEQ_PERIOD),
          $sformatf("PD high for %.3f ns after one cycle of EN low", pd_fell - pd_rose));
    wait_ready(count, 0);
    hold_after_ready(codes_before);
    power_down(6.1, 1'b1);
  endtask

  // Reset asserted `after` cycles past PD falling with EN high, then released. Reset clears
  // bias_ok's synchroniser, so its run starts again on the edge after release and is complete
  // QUALIFY_EDGES - 1 cycles after PD falls.
  task automatic reset_in_wake(input int count, input int after, input real release_phase);
    real seq_rise, asserted;
    int  codes_before;
    wake_count = count;
    set_en(1'b1, 8.2, seq_rise);
    cycles(2 + after);
    #(2.9);
    rst_n = 1'b0;
    asserted = $realtime;
    #(0.1);
    check(pd === 1'b1 && ready === 1'b0 && same_time(pd_rose, asserted),
          "PD not high or READY not low at once in reset");
    cycles(3);
    seq_rise = $realtime;
    #(release_phase);
    rst_n = 1'b1;
    codes_before = codes_checked;
    cycles(2);
    #(SEQ_PERIOD / 2);
    check(same_time(pd_fell, seq_rise + 2 * SEQ_PERIOD),
          $sformatf("PD fell %.3f ns after the edge before reset release, expected two cycles",
                    pd_fell - seq_rise));
    wait_ready(count, QUALIFY_EDGES - 1);
    hold_after_ready(codes_before);
    power_down(1.7, 1'b1);
  endtask

  // BIAS_OK CASES
  // Each starts and ends in power-down with bias_ok low, as the bias block holds it there.
  // bias_ok is set at a phase after a SEQCLK rising edge, never on one.
  task automatic set_bias(input logic level, input real phase, output real seq_rise);
    after_edge(phase, seq_rise);
    bias_ok = level;
  endtask

  task automatic bias_off(input real phase);
    real seq_rise;
    set_bias(1'b0, phase, seq_rise);
    cycles(3);
  endtask

  // bias_ok high from `rise_phase` after the next SEQCLK rising edge to `fall_phase` after
  // the edge `edges` cycles later, so the synchroniser samples it high on exactly `edges`
  // edges. With no edge, fall_phase must be the later phase. Returns the edge on which the
  // synchronised copy goes high.
  task automatic bias_pulse(input int edges, input real rise_phase, input real fall_phase,
                            output real sync_up);
    real seq_rise;
    if (edges == 0 && fall_phase <= rise_phase)
      $fatal(1, "a pulse on no edge must fall after it rises, not at %.3f ns after %.3f ns",
             fall_phase, rise_phase);
    set_bias(1'b1, rise_phase, seq_rise);
    #(seq_rise + edges * SEQ_PERIOD + fall_phase - $realtime);
    bias_ok = 1'b0;
    sync_up = seq_rise + 2 * SEQ_PERIOD;
  endtask

  // bias_ok rises so that its run reaches QUALIFY_EDGES `offset` cycles from the end of the
  // count, before it when negative. EN rises QUALIFY_EDGES + 2 cycles into the case, so at
  // the least offset, -(3 + count), bias_ok rises that many cycles before EN.
  task automatic bias_arrives(input int count, input int offset, input real en_phase,
                              input real bias_phase);
    real start, pd_edge, due;
    int  codes_before = codes_checked;
    wake_count = count;
    @(posedge seqclk);
    start = $realtime;
    fork
      begin
        #((QUALIFY_EDGES + 2) * SEQ_PERIOD + en_phase);
        en = 1'b1;
      end
      begin
        #((3 + count + offset) * SEQ_PERIOD + bias_phase);
        bias_ok = 1'b1;
      end
    join
    pd_edge = start + (QUALIFY_EDGES + 4) * SEQ_PERIOD;
    due = pd_edge + (count + (offset > 0 ? offset : 0)) * SEQ_PERIOD;
    #(due + SEQ_PERIOD / 2 - $realtime);
    check(same_time(pd_fell, pd_edge), "PD did not fall two cycles after EN rose");
    check(ready === 1'b1 && same_time(ready_rose, due),
          $sformatf("READY is %b, last rose %.3f ns after PD fell, WAKE_COUNT %0d, offset %0d",
                    ready, ready_rose - pd_fell, count, offset));
    hold_after_ready(codes_before);
    power_down(en_phase, 1'b1);
    bias_off(bias_phase);
  endtask

  // bias_ok rises a cycle before EN, so its run is complete QUALIFY_EDGES - 2 cycles after PD
  // falls. It is low from `drop` cycles after PD falls for `low` cycles (at least one), so
  // its synchronised copy is low for exactly `low` cycles, and its run starts again when it
  // returns.
  task automatic bias_drop(input int count, input int drop, input int low, input real drop_phase,
                           input real back_phase);
    real seq_rise, pd_edge, counted, first, down, up, again, due;
    int  codes_before = codes_checked;
    wake_count = count;
    set_bias(1'b1, back_phase, seq_rise);
    set_en(1'b1, drop_phase, seq_rise);
    pd_edge = seq_rise + 2 * SEQ_PERIOD;
    counted = pd_edge + count * SEQ_PERIOD;
    first = pd_edge + (QUALIFY_EDGES - 2) * SEQ_PERIOD;
    down = pd_edge + (drop + 2) * SEQ_PERIOD;
    up = down + low * SEQ_PERIOD;
    again = up + (QUALIFY_EDGES - 1) * SEQ_PERIOD;
    due = counted > again ? counted : again;
    cycles(2 + drop);
    #(drop_phase);
    bias_ok = 1'b0;
    cycles(low);
    #(back_phase);
    bias_ok = 1'b1;
    #(due + SEQ_PERIOD / 2 - $realtime);
    check(pd === 1'b0 && same_time(pd_fell, pd_edge), "PD moved while bias_ok was low");
    check(ready === 1'b1 && same_time(ready_rose, due),
          $sformatf("READY is %b, last rose %.3f ns after PD fell, expected %.3f ns", ready,
                    ready_rose - pd_fell, due - pd_edge));
    if (counted < down && first < down)
      check(same_time(ready_fell, down),
            $sformatf("READY fell %.3f ns after PD fell, synchronised BIAS_OK %.3f ns",
                      ready_fell - pd_fell, down - pd_edge));
    else check(ready_fell < pd_edge, "READY fell in a wake that it had not yet risen in");
    hold_after_ready(codes_before);
    power_down(drop_phase, 1'b1);
    bias_off(back_phase);
  endtask

  // A dip in a burst: bias_ok falls with READY high, then comes back in pulses seen on none
  // up to QUALIFY_EDGES - 1 edges, alone and then in a train with one low edge between, which
  // leave READY low. A pulse one edge longer raises READY for exactly one cycle, from the
  // edge on which its synchronised copy has been high QUALIFY_EDGES times, and bias_ok held
  // high raises it again on the same edge of its run.
  task automatic bias_pulses(input int count, input real rise_phase, input real fall_phase);
    real seq_rise, lost, dipped, sync_up;
    real early = rise_phase < fall_phase ? rise_phase : fall_phase;
    real late  = rise_phase < fall_phase ? fall_phase : rise_phase;
    int  codes_before = codes_checked;
    wake_count = count;
    set_bias(1'b1, rise_phase, seq_rise);
    set_en(1'b1, fall_phase, seq_rise);
    cycles(2);
    #(SEQ_PERIOD / 2);
    wait_ready(count, QUALIFY_EDGES - 2);
    hold_after_ready(codes_before);

    set_bias(1'b0, fall_phase, lost);
    cycles(2);
    #(SEQ_PERIOD / 2);
    check(ready === 1'b0 && same_time(ready_fell, lost + 2 * SEQ_PERIOD),
          $sformatf("READY %b two edges after bias_ok fell, last fell %.3f ns after it", ready,
                    ready_fell - lost));
    dipped = $realtime;

    bias_pulse(0, early, late, sync_up);
    for (int edges = 1; edges < QUALIFY_EDGES; edges++) begin
      cycles(2);
      bias_pulse(edges, rise_phase, fall_phase, sync_up);
    end
    cycles(2);
    repeat (3) bias_pulse(QUALIFY_EDGES - 1, rise_phase, fall_phase, sync_up);
    cycles(3);
    check(pd === 1'b0 && ready === 1'b0 && ready_rose < dipped,
          $sformatf("READY rose %.3f ns into pulses of bias_ok shorter than %0d edges",
                    ready_rose - dipped, QUALIFY_EDGES));

    bias_pulse(QUALIFY_EDGES, rise_phase, fall_phase, sync_up);
    cycles(3);
    check(same_time(ready_rose, sync_up + (QUALIFY_EDGES - 1) * SEQ_PERIOD)
          && same_time(ready_fell, sync_up + QUALIFY_EDGES * SEQ_PERIOD),
          $sformatf("READY rose %.3f ns and fell %.3f ns after a synchronised pulse of %0d edges",
                    ready_rose - sync_up, ready_fell - sync_up, QUALIFY_EDGES));

    bias_returns(rise_phase, fall_phase);
  endtask

  // Pulses before the count ends: one in power-down longer than QUALIFY_EDGES edges, one of
  // QUALIFY_EDGES edges just after PD falls. Neither leaves READY to rise at the count's end
  // while bias_ok is low, and bias_ok held high then raises READY after its own run.
  task automatic bias_early(input int count, input real phase);
    real seq_rise, sync_up;
    wake_count = count;
    bias_pulse(QUALIFY_EDGES + 2, phase, phase, sync_up);
    set_en(1'b1, phase, seq_rise);
    cycles(2);
    bias_pulse(QUALIFY_EDGES, phase, phase, sync_up);
    cycles(count + 4);
    check(pd === 1'b0 && ready === 1'b0 && ready_rose < seq_rise,
          $sformatf("READY %b past the count of %0d with bias_ok low", ready, count));
    bias_returns(phase, phase);
  endtask

  // bias_ok held high again: READY rises after its own run of QUALIFY_EDGES edges.
  task automatic bias_returns(input real rise_phase, input real fall_phase);
    real seq_rise;
    int  codes_before;
    codes_before = codes_checked;
    set_bias(1'b1, rise_phase, seq_rise);
    cycles(QUALIFY_EDGES + 1);
    #(SEQ_PERIOD / 2);
    check(ready === 1'b1 && same_time(ready_rose, seq_rise + (QUALIFY_EDGES + 1) * SEQ_PERIOD),
          $sformatf("READY is %b, last rose %.3f ns after bias_ok came back", ready,
                    ready_rose - seq_rise - rise_phase));
    hold_after_ready(codes_before);
    power_down(fall_phase, 1'b1);
    bias_off(rise_phase);
  endtask

  // bias_ok lost in a burst and back only after EN has fallen: READY stays low.
  task automatic bias_lost(input int count, input real phase);
    real seq_rise, lost;
    int  codes_before = codes_checked;
    wake_count = count;
    set_bias(1'b1, phase, seq_rise);
    set_en(1'b1, phase, seq_rise);
    cycles(2);
    #(SEQ_PERIOD / 2);
    wait_ready(count, QUALIFY_EDGES - 2);
    hold_after_ready(codes_before);
    set_bias(1'b0, phase, lost);
    cycles(2);
    #(SEQ_PERIOD / 2);
    check(ready === 1'b0 && pd === 1'b0 && same_time(ready_fell, lost + 2 * SEQ_PERIOD),
          $sformatf("READY %b, PD %b two cycles after BIAS_OK fell", ready, pd));
    power_down(phase, 1'b0);
    set_bias(1'b1, phase, seq_rise);
    cycles(6);
    check(ready === 1'b0 && ready_rose < seq_rise, "READY rose in power-down with BIAS_OK back");
    bias_off(phase);
  endtask

  // bias_ok never rises: READY must stay low however long EN is high.
  task automatic bias_never(input int count, input real en_phase);
    real seq_rise;
    wake_count = count;
    set_en(1'b1, en_phase, seq_rise);
    cycles(2 + count + 30);
    #(SEQ_PERIOD / 2);
    check(pd === 1'b0 && ready === 1'b0 && ready_rose < seq_rise,
          $sformatf("READY %b, PD %b with BIAS_OK low, WAKE_COUNT %0d", ready, pd, count));
    power_down(en_phase, 1'b0);
  endtask

  // SEQUENCE
  int  counts[4] = '{0, 1, 13, 15};
  real phases[5] = '{0.001, 2.6, 5.1, 7.5, 9.999};  // ns after a SEQCLK rising edge
  int  offsets[5] = '{-3, -1, 0, 1, 6};              // cycles from the count's end to qualification

  initial begin
    $timeformat(-9, 3, " ns", 0);
    read_model_parameters();
    set_input(level(0));
    rst_n = 1'b0;
    cycles(3);
    #(3.3);
    rst_n = 1'b1;
    cycles(4);

    foreach (counts[c])
      foreach (phases[p]) wake(counts[c], phases[p], phases[4-p]);

    en_pulse(13, 6);
    en_pulse(13, 12);
    en_pulse(15, 14);
    en_pulse(13, 0);
    en_pulse(1, 6);
    en_pulse(0, 6);

    reset_in_wake(13, 6, 4.2);
    reset_in_wake(13, 20, 0.7);
    reset_in_wake(0, 3, 9.3);
    reset_in_wake(15, 1, 5.6);

    // BIAS_OK before, with and after the count's end, lost in a burst, and never
    bias_off(3.8);
    foreach (counts[c]) begin
      bias_arrives(counts[c], -(3 + counts[c]), phases[c], phases[4 - c]);
      foreach (offsets[o])
        bias_arrives(counts[c], offsets[o], phases[(c + o + 1) % 5], phases[(c + 2 * o) % 5]);
    end

    bias_drop(13, 16, 4, 2.6, 7.5);      // after READY
    bias_drop(13, 20, 1, 7.5, 2.6);      // under a cycle, across one edge
    bias_drop(13, 5, 3, 9.999, 0.001);   // back before the count ends
    bias_drop(13, 11, 5, 0.001, 9.999);  // synchronised low on the count's last edge
    bias_drop(13, 9, 6, 5.1, 5.1);       // back after the count ends
    bias_drop(0, 3, 2, 9.999, 2.6);
    bias_drop(1, 0, 1, 5.1, 0.001);      // before the first run reaches its count
    bias_drop(0, 1, 1, 2.6, 7.5);        // on the first run's last edge
    bias_drop(15, 20, 9, 0.001, 7.5);

    // BIAS_OK pulses after a dip and before the count's end
    foreach (counts[c]) bias_pulses(counts[c], phases[c], phases[3 - c]);
    bias_pulses(13, 9.999, 0.001);
    bias_early(15, 7.5);
    bias_early(13, 0.001);

    bias_lost(13, 2.6);
    bias_lost(0, 9.999);

    foreach (counts[c]) bias_never(counts[c], phases[c + 1]);

    $display("seq.codes_checked = %0d", codes_checked);
    $display("seq.failures = %0d", failures);
    $display("seq.checks = %0d", checks);
    $finish;
  end

  // Every case above ends well within this, so passing it means a case is stuck.
  initial begin
    #(50000.0);
    $fatal(1, "the sequence did not end within 50 us");
  end

endmodule
