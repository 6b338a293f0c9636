module sequencer_tb;

  localparam int COMPARATORS = 16;
  localparam real LSB_MV = 15.625;
  localparam real FINE_UNIT_MV = 3.125;
  localparam int WAIT_EDGES = 8;
  localparam int SLOT_EDGES = 8;
  localparam int SETTLE_EDGES = 4;
  localparam int FIRST_SLOT_EDGE = WAIT_EDGES + 1;
  localparam int FINISH_EDGE = FIRST_SLOT_EDGE + COMPARATORS * SLOT_EDGES;
  localparam int VALID_EDGE = FINISH_EDGE + SETTLE_EDGES;
  // enable to valid at 100 MHz, from the specification's 2.0 us
  localparam int VALID_EDGE_LIMIT = 200;
  localparam int WAKE_EDGE_LIMIT = 10;
  // finer than the narrowest code that the table's out-of-reach comparators leave
  localparam real RAMP_STEP_LSB = 0.0625;

  logic        clk_free = 1'b0;
  logic        rst_n = 1'bx;
  // inputs are unknown until power-up drives them
  logic        en = 1'bx;
  logic [15:0] dec = 'x;
  // the top level stops the sequencer's clock with en
  wire         clk = clk_free & en;

  wire [79:0] trim;
  wire [3:0]  fsel;
  wire        cal, ladder_on, valid, calibrated;
  wire [4:0]  code;

  sequencer dut (.*);

  always #5 clk_free = ~clk_free;

  int checks = 0;
  int failures = 0;

  task automatic check(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 40)
        $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  // array table

  real offset_mv [COMPARATORS];
  real first_step_mv [COMPARATORS];
  real last_step_mv [COMPARATORS];
  // flipped between calibrations so that stale trims show
  real polarity = 1.0;

  task automatic read_table();
    string path, line, name;
    int file, rows, fields;
    real offset, first, last;
    if (!$value$plusargs("table=%s", path))
      $fatal(1, "no +table=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", path);
    rows = 0;
    while ($fgets(line, file) > 0) begin
      if (line.len() < 2 || line.substr(0, 0) == "#")
        continue;
      fields = $sscanf(line, "%s %f %f %f", name, offset, first, last);
      if (fields != 4 || rows >= COMPARATORS || first <= 0.0 || last <= 0.0)
        $fatal(1, "%s: bad row %s", path, line);
      offset_mv[rows] = offset;
      first_step_mv[rows] = first;
      last_step_mv[rows] = last;
      rows++;
    end
    $fclose(file);
    if (rows != COMPARATORS)
      $fatal(1, "%s has %0d rows, not %0d", path, rows, COMPARATORS);
  endtask

  // fall of comparator k's threshold from code c to c + 1
  function automatic real step_mv(int k, int c);
    return first_step_mv[k] + (last_step_mv[k] - first_step_mv[k]) * c / 30.0;
  endfunction

  // threshold of comparator k at code t less its target
  function automatic real threshold(int k, int t);
    real level = polarity * offset_mv[k];
    for (int c = t; c < 16; c++)
      level += step_mv(k, c);
    for (int c = 16; c < t; c++)
      level -= step_mv(k, c);
    return level;
  endfunction

  function automatic real fine_level(int k);
    return LSB_MV * k - FINE_UNIT_MV;
  endfunction

  // the highest code that leaves the threshold at or above its target, which
  // a binary search reaches on a threshold that falls with the code
  function automatic logic [4:0] final_trim(int k);
    final_trim = 5'd0;
    for (int t = 0; t < 32; t++)
      if (threshold(k, t) >= 0.0)
        final_trim = 5'(t);
  endfunction

  // the code on trial at each of the five decisions
  function automatic logic [4:0] trial(int k, int decision);
    logic [4:0] kept = 5'd0;
    for (int i = 0; i < decision; i++)
      if (threshold(k, kept | (5'd16 >> i)) >= 0.0)
        kept |= 5'd16 >> i;
    return kept | (5'd16 >> decision);
  endfunction

  // expected trims after each falling edge of a calibration

  logic [4:0] expected_trim [COMPARATORS];
  logic [4:0] start_trim [COMPARATORS];
  logic [4:0] search_final [COMPARATORS];
  logic [4:0] search_trial [COMPARATORS][5];

  task automatic plan_searches();
    for (int k = 0; k < COMPARATORS; k++) begin
      start_trim[k] = expected_trim[k];
      search_final[k] = final_trim(k);
      for (int i = 0; i < 5; i++)
        search_trial[k][i] = trial(k, i);
    end
  endtask

  // edge counts from 1 at the first falling edge after enable
  function automatic logic [4:0] trim_at(int k, int edges);
    int first = FIRST_SLOT_EDGE + k * SLOT_EDGES;
    int position = edges - first;
    if (position < 0)
      return start_trim[k];
    if (position >= SLOT_EDGES)
      return search_final[k];
    // code 16 and the fine tap wait two edges, the second trial one
    case (position)
      0, 1, 2: return search_trial[k][0];
      3, 4:    return search_trial[k][1];
      default: return search_trial[k][position - 3];
    endcase
  endfunction

  task automatic check_trims(string what);
    for (int k = 0; k < COMPARATORS; k++)
      check(trim[5*k +: 5] === expected_trim[k],
            $sformatf("%s: comparator %0d trim %b, expected %b", what, k, trim[5*k +: 5], expected_trim[k]));
  endtask

  task automatic check_idle(string what);
    check(cal === 1'b0 && ladder_on === 1'b0 && valid === 1'b0 && fsel === 4'd0 && code === 5'd0,
          $sformatf("%s: cal %b, ladder_on %b, valid %b, fsel %0d, code %0d", what, cal, ladder_on, valid, fsel, code));
  endtask

  // comparator model, decisions change just after rising edges

  // threshold of comparator k at the gate relative to vcm, at its present trim
  function automatic real trimmed_level(int k);
    return fine_level(k) + threshold(k, trim[5*k +: 5]);
  endfunction

  // a folded input crosses 31 levels, one for each comparator above vcm and
  // one for each fine comparator below it
  function automatic logic [4:0] levels_below(real x_mv);
    int count = x_mv > trimmed_level(0);
    for (int k = 1; k < COMPARATORS; k++)
      count += (x_mv > trimmed_level(k)) + (x_mv >= -trimmed_level(k));
    return 5'(count);
  endfunction

  typedef enum {HOLD, RAMP, PATTERNS} stimulus_t;
  stimulus_t stimulus = HOLD;
  real input_lsb = 0.25;
  logic [4:0] latched_code;
  logic [3:0] tap = '0;
  int tap_age = 0;
  logic [4:0] vcal_code [COMPARATORS];
  int vcal_age [COMPARATORS];
  int vcal_jump [COMPARATORS];
  int unsigned seed = 7;

  initial
    for (int k = 0; k < COMPARATORS; k++) begin
      vcal_code[k] = '0;
      vcal_age[k] = 2;
      vcal_jump[k] = 0;
    end

  // settling, in rising edges since the last change: a fine tap needs two, and
  // Vcal one after a step of 8 codes or more. A decision taken sooner is made
  // wrong, so that a search which uses it ends on another code
  function automatic bit settled(int k);
    return tap_age >= 2 && (vcal_jump[k] < 8 || vcal_age[k] >= 1);
  endfunction

  always @(posedge clk) begin
    real x_mv;
    tap_age = fsel == tap ? tap_age + 1 : 0;
    tap = fsel;
    for (int k = 0; k < COMPARATORS; k++) begin
      if (trim[5*k +: 5] !== vcal_code[k]) begin
        vcal_jump[k] = int'(trim[5*k +: 5]) - int'(vcal_code[k]);
        vcal_jump[k] = vcal_jump[k] < 0 ? -vcal_jump[k] : vcal_jump[k];
        vcal_age[k] = 0;
      end else
        vcal_age[k]++;
      vcal_code[k] = trim[5*k +: 5];
    end

    x_mv = input_lsb * LSB_MV;
    if (cal)
      for (int k = 0; k < COMPARATORS; k++)
        dec[k] = (fine_level(fsel) - fine_level(k) > threshold(k, trim[5*k +: 5])) ^ !settled(k);
    else if (stimulus == PATTERNS)
      dec = 16'($urandom(seed));
    else begin
      // the early msb decision picks the capacitor that the fine comparators see
      dec[0] = x_mv > trimmed_level(0);
      for (int k = 1; k < COMPARATORS; k++)
        dec[k] = (dec[0] ? x_mv : -x_mv) > trimmed_level(k);
    end
    latched_code = levels_below(x_mv);
  end

  // inputs keep moving while the clock is stopped
  always @(posedge clk_free)
    if (!en)
      dec = 16'($urandom(seed));

  // code monitor

  function automatic logic [4:0] ones_code(logic [15:0] d);
    int n = 0;
    for (int i = 1; i < COMPARATORS; i++)
      n += d[i];
    return d[0] ? 5'(16 + n) : 5'(15 - n);
  endfunction

  bit ramp_seen [32];
  logic [4:0] last_ramp_code;
  bit ramp_started = 1'b0;

  always @(negedge clk) begin
    logic [15:0] sampled;
    logic [4:0] expected;
    sampled = dec;
    expected = latched_code;
    #1;
    if (rst_n === 1'b1 && en)
      check(code === ones_code(sampled), $sformatf("code %0d for dec %b", code, sampled));
    if (stimulus == RAMP && !cal) begin
      check(code === expected, $sformatf("ramp gave code %0d, expected %0d", code, expected));
      check(!ramp_started || code >= last_ramp_code, "ramp codes fall");
      ramp_seen[code] = 1'b1;
      last_ramp_code = code;
      ramp_started = 1'b1;
    end
  end

  // stimulus moves after the monitors have looked
  task automatic when_clock_low(int cycles);
    repeat (cycles) @(negedge clk_free);
    #2;
  endtask

  // one calibration from its first edge, checked at every edge; it stops early
  // when abort_edge is reached, leaving en to the caller
  task automatic follow_calibration(string what, int abort_edge, output int edges);
    plan_searches();
    edges = 0;
    while (edges < abort_edge && edges < VALID_EDGE_LIMIT) begin
      @(negedge clk);
      #1;
      edges++;
      for (int k = 0; k < COMPARATORS; k++)
        expected_trim[k] = trim_at(k, edges);
      check_trims($sformatf("%s, edge %0d", what, edges));
      check(ladder_on === 1'b1, $sformatf("%s: ladder off at edge %0d", what, edges));
      check(cal === (edges < FINISH_EDGE), $sformatf("%s: cal %b at edge %0d", what, cal, edges));
      check(calibrated === (edges >= FINISH_EDGE), $sformatf("%s: calibrated %b at edge %0d", what, calibrated, edges));
      check(valid === (edges >= VALID_EDGE), $sformatf("%s: valid %b at edge %0d", what, valid, edges));
      if (edges >= FIRST_SLOT_EDGE && edges < FINISH_EDGE)
        check(fsel === 4'((edges - FIRST_SLOT_EDGE) / SLOT_EDGES), $sformatf("%s: fsel %0d at edge %0d", what, fsel, edges));
      if (valid === 1'b1)
        break;
    end
  endtask

  // power-down with the clock stopped, then a wake checked at every edge
  task automatic sleep_and_wake(string what, int sleep_cycles);
    logic [92:0] asleep;
    int edges;
    en = 1'b0;
    #1;
    check_idle($sformatf("%s, power-down", what));
    check(calibrated === 1'b1, $sformatf("%s: power-down lost the flag", what));
    check_trims($sformatf("%s, power-down", what));
    asleep = {trim, fsel, cal, ladder_on, code, valid, calibrated};
    when_clock_low(sleep_cycles);
    check({trim, fsel, cal, ladder_on, code, valid, calibrated} === asleep,
          $sformatf("%s: outputs moved while the clock was stopped", what));
    en = 1'b1;
    edges = 0;
    while (valid !== 1'b1 && edges < VALID_EDGE_LIMIT) begin
      @(negedge clk);
      #1;
      edges++;
      check(cal === 1'b0, $sformatf("%s: wake searched at edge %0d", what, edges));
      check(ladder_on === 1'b1, $sformatf("%s: ladder off at edge %0d", what, edges));
      check_trims($sformatf("%s, edge %0d", what, edges));
    end
    $display("%s: valid at edge %0d after en", what, edges);
    check(valid === 1'b1 && edges <= WAKE_EDGE_LIMIT, $sformatf("%s: valid at edge %0d", what, edges));
  endtask

  task automatic calibrate(string what);
    int edges;
    follow_calibration(what, VALID_EDGE_LIMIT, edges);
    $write("%s: valid at edge %0d after en, trims", what, edges);
    for (int k = 0; k < COMPARATORS; k++)
      $write(" %0d", trim[5*k +: 5]);
    $write(", levels");
    for (int k = 0; k < COMPARATORS; k++)
      $write(" %.2f", trimmed_level(k));
    $write(" mV\n");
    check(edges == VALID_EDGE, $sformatf("%s: valid at edge %0d", what, edges));
  endtask

  task automatic convert_ramp();
    input_lsb = -17.125;
    when_clock_low(2);
    stimulus = RAMP;
    ramp_started = 1'b0;
    for (int c = 0; c < 32; c++)
      ramp_seen[c] = 1'b0;
    while (input_lsb < 17.0) begin
      when_clock_low(1);
      input_lsb += RAMP_STEP_LSB;
    end
    when_clock_low(2);
    stimulus = HOLD;
    for (int c = 0; c < 32; c++)
      check(ramp_seen[c], $sformatf("ramp never gave code %0d", c));
  endtask

  int edges;

  initial begin
    read_table();
    for (int k = 0; k < COMPARATORS; k++)
      expected_trim[k] = 5'd0;

    // power-up reset with en low
    #1;
    rst_n = 1'b0;
    en = 1'b0;
    #1 check_idle("reset");
    check(trim === '0 && calibrated === 1'b0, "reset leaves trims or the flag");
    when_clock_low(2);
    rst_n = 1'b1;
    when_clock_low(4);
    check_idle("released with en low");

    en = 1'b1;
    calibrate("power-up calibration");
    when_clock_low(3);
    convert_ramp();
    stimulus = PATTERNS;
    when_clock_low(64);
    stimulus = HOLD;

    sleep_and_wake("wake", 15);
    when_clock_low(5);
    sleep_and_wake("one-clock sleep", 1);
    when_clock_low(5);

    // reset while converting, en held high through the reset
    rst_n = 1'b0;
    #1;
    check_idle("reset while converting");
    check(trim === '0 && calibrated === 1'b0, "reset while converting leaves trims or the flag");
    for (int k = 0; k < COMPARATORS; k++)
      expected_trim[k] = 5'd0;
    polarity = -1.0;
    repeat (6) begin
      @(negedge clk);
      #1;
      check_idle("clocked in reset");
      check(trim === '0 && calibrated === 1'b0, "clocked in reset");
    end
    when_clock_low(1);
    rst_n = 1'b1;
    calibrate("recalibration after reset");
    when_clock_low(5);
    convert_ramp();

    // calibration aborted by en in mid-search, then restarted
    en = 1'b0;
    rst_n = 1'b0;
    #1 rst_n = 1'b1;
    for (int k = 0; k < COMPARATORS; k++)
      expected_trim[k] = 5'd0;
    polarity = 1.0;
    when_clock_low(3);
    en = 1'b1;
    follow_calibration("aborted calibration", 53, edges);
    when_clock_low(0);
    en = 1'b0;
    #1;
    check_idle("abort in mid-search");
    check(calibrated === 1'b0, "abort in mid-search set the flag");
    check_trims("abort in mid-search");
    polarity = -1.0;
    when_clock_low(12);
    en = 1'b1;
    calibrate("restart after abort");

    // reset and abort in the last slot, where the search is one decision from done
    rst_n = 1'b0;
    #1 rst_n = 1'b1;
    for (int k = 0; k < COMPARATORS; k++)
      expected_trim[k] = 5'd0;
    polarity = 1.0;
    follow_calibration("calibration aborted in its last slot", FINISH_EDGE - 1, edges);
    en = 1'b0;
    #1;
    check_idle("abort in the last slot");
    check(calibrated === 1'b0, "abort in the last slot set the flag");
    when_clock_low(4);
    en = 1'b1;
    calibrate("restart after the last slot");

    // en falls after the last search but before valid, so the next en only wakes
    rst_n = 1'b0;
    #1 rst_n = 1'b1;
    for (int k = 0; k < COMPARATORS; k++)
      expected_trim[k] = 5'd0;
    polarity = -1.0;
    follow_calibration("calibration stopped while settling", FINISH_EDGE + 1, edges);
    sleep_and_wake("wake after settling was cut", 6);

    // reset in mid-search with en high
    rst_n = 1'b0;
    #1 rst_n = 1'b1;
    for (int k = 0; k < COMPARATORS; k++)
      expected_trim[k] = 5'd0;
    follow_calibration("calibration reset in mid-search", 40, edges);
    rst_n = 1'b0;
    #1;
    check_idle("reset in mid-search");
    check(trim === '0 && calibrated === 1'b0, "reset in mid-search leaves trims or the flag");
    for (int k = 0; k < COMPARATORS; k++)
      expected_trim[k] = 5'd0;
    polarity = 1.0;
    when_clock_low(2);
    rst_n = 1'b1;
    calibrate("recalibration after a reset in mid-search");
    when_clock_low(5);
    convert_ramp();

    $display("checks %0d, failures %0d", checks, failures);
    $finish;
  end

  initial begin
    #200000;
    $fatal(1, "bench did not finish");
  end

endmodule
