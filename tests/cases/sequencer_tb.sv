module sequencer_tb;

  localparam real LSB_MV = 15.625;
  localparam real STEP_MV = 6.6;

  logic        clk_free = 1'b0;
  logic        rst_n;
  logic        en;
  logic [15:0] dec = '0;
  wire         clk = clk_free & en;

  wire [79:0] trim;
  wire [3:0]  fsel;
  wire        cal, ladder_on, valid, calibrated;
  wire [4:0]  code;

  sequencer dut (.*);

  always #5 clk_free = ~clk_free;

  // untrimmed threshold offsets at mid code, two beyond the trim reach
  real offset_mv [16] = '{12.0, -35.0, 80.0, -101.0, 3.0, 47.0, -66.0, 25.0,
                          -8.0, 110.0, -120.0, 58.0, -19.0, 33.0, -74.0, 6.0};
  // flipped between calibrations so that stale trims show
  real polarity = 1.0;

  // threshold of comparator k at code t, relative to its target
  function automatic real threshold(int k, int t);
    return polarity * offset_mv[k] + STEP_MV * (16 - t);
  endfunction

  function automatic logic [4:0] expected_trim(int k);
    expected_trim = 5'd0;
    for (int t = 0; t < 32; t++)
      if (threshold(k, t) >= 0.0)
        expected_trim = 5'(t);
  endfunction

  function automatic bit trims_match();
    trims_match = 1'b1;
    for (int k = 0; k < 16; k++)
      if (trim[5*k +: 5] !== expected_trim(k))
        trims_match = 1'b0;
  endfunction

  function automatic logic [4:0] expected_code(logic [15:0] d);
    int n = 0;
    for (int i = 1; i < 16; i++)
      n += d[i];
    return d[0] ? 5'(16 + n) : 5'(15 - n);
  endfunction

  int checks = 0;
  int failures = 0;

  task automatic check(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  // comparator model, decisions change just after rising edges
  logic [3:0] tap [2] = '{4'd0, 4'd0};
  int unsigned seed = 1;

  always @(posedge clk) begin
    tap[1] = tap[0];
    tap[0] = fsel;
    for (int k = 0; k < 16; k++)
      if (cal)
        // a fresh fine tap takes one cycle, so that decision comes out wrong
        dec[k] = (((int'(fsel) - k) * LSB_MV > threshold(k, trim[5*k +: 5])) != (tap[1] != tap[0]));
    if (!cal)
      dec = 16'($urandom(seed));
  end

  // code and valid monitors
  logic [15:0] sampled;

  always @(negedge clk) begin
    sampled = dec;
    #1;
    if (rst_n && en)
      check(code === expected_code(sampled), "code against ones count");
    if (valid)
      check(trims_match() && calibrated, "valid only with complete trims");
  end

  task automatic edges_to_valid(output int cycles, output int cal_edges);
    int n = 0;
    cal_edges = 0;
    while (!valid && n < 300) begin
      @(negedge clk);
      #1;
      n++;
      if (cal)
        cal_edges++;
      if (n == 1)
        check(ladder_on, "ladder on at the first edge");
    end
    cycles = n - 1;
  endtask

  // stimulus moves after the monitors have looked
  task automatic when_clock_low(int cycles);
    repeat (cycles) @(negedge clk_free);
    #2;
  endtask

  logic [79:0] kept;
  int cycles, cal_edges;

  initial begin
    rst_n = 1'b0;
    en = 1'b0;
    #1 check(!$isunknown({trim, fsel, cal, ladder_on, code, valid, calibrated}), "outputs known in reset");
    when_clock_low(2);
    rst_n = 1'b1;

    // power-up calibration
    when_clock_low(1);
    en = 1'b1;
    edges_to_valid(cycles, cal_edges);
    $display("calibration: valid after %0d cycles", cycles);
    check(cycles == 108 && cycles == dut.CALIBRATION_CYCLES, "calibration takes 108 cycles");
    check(cal_edges == 104 && !cal, "calibration mode over the search");
    check(trims_match() && calibrated, "trims from the threshold model");
    for (int k = 0; k < 16; k++)
      $write("%0d%s", trim[5*k +: 5], k == 15 ? "\n" : " ");
    when_clock_low(20);

    // power-down and wake with retained trims
    en = 1'b0;
    #1 check(!valid && !ladder_on && !cal && calibrated, "power-down clears all but trims");
    kept = trim;
    when_clock_low(15);
    en = 1'b1;
    edges_to_valid(cycles, cal_edges);
    $display("wake: valid after %0d cycles", cycles);
    check(cycles == 8 && cal_edges == 0 && trim === kept, "wake without a search");
    when_clock_low(10);

    // reset while converting recalibrates
    rst_n = 1'b0;
    #1 check(!valid && !calibrated && trim === '0, "reset clears valid, flag and trims");
    polarity = -1.0;
    when_clock_low(3);
    rst_n = 1'b1;
    edges_to_valid(cycles, cal_edges);
    $display("reset while converting: valid after %0d cycles", cycles);
    check(cycles == 108 && trims_match(), "recalibration after reset");
    when_clock_low(10);

    // abort mid-search, then calibrate from the start
    en = 1'b0;
    rst_n = 1'b0;
    #1 rst_n = 1'b1;
    polarity = 1.0;
    when_clock_low(2);
    en = 1'b1;
    repeat (53) @(negedge clk);
    when_clock_low(1);
    check(cal && fsel == 4'd7 && !valid, "mid-search at comparator 7");
    en = 1'b0;
    #1 check(!cal && !ladder_on && fsel == 4'd0 && !valid && !calibrated, "abort clears the search");
    polarity = -1.0;
    when_clock_low(12);
    en = 1'b1;
    edges_to_valid(cycles, cal_edges);
    $display("abort and restart: valid after %0d cycles", cycles);
    check(cycles == 108 && cal_edges == 104 && trims_match(), "calibration restarts from the start");
    when_clock_low(10);

    $display("checks %0d, failures %0d", checks, failures);
    $finish;
  end

endmodule
