module sequencer_reset_tb;

  localparam int OUTPUT_BITS = 93;
  // one past the sequencer's 141 edges from enable to valid
  localparam int CALIBRATION_EDGES = 142;

  // every input is unknown until power-up drives it
  logic        clk_free = 1'bx;
  logic        rst_n = 1'bx;
  logic        en_low = 1'bx;
  logic        en_high = 1'bx;
  logic [15:0] dec = 'x;

  wire [OUTPUT_BITS-1:0] asleep, running;

  // the top level stops the sequencer's clock with en
  sequencer sleeping (
    .clk (clk_free & en_low), .rst_n, .en (en_low), .dec,
    .trim (asleep[79:0]), .fsel (asleep[83:80]), .cal (asleep[84]), .ladder_on (asleep[85]),
    .code (asleep[90:86]), .valid (asleep[91]), .calibrated (asleep[92])
  );

  sequencer clocked (
    .clk (clk_free & en_high), .rst_n, .en (en_high), .dec,
    .trim (running[79:0]), .fsel (running[83:80]), .cal (running[84]), .ladder_on (running[85]),
    .code (running[90:86]), .valid (running[91]), .calibrated (running[92])
  );

  function automatic int unknowns(logic [OUTPUT_BITS-1:0] bits);
    unknowns = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if ($isunknown(bits[i]))
        unknowns++;
  endfunction

  int total = 0;
  int looks = 0;

  task automatic count();
    total += unknowns(asleep) + unknowns(running);
    looks++;
  endtask

  int unsigned seed = 11;

  initial begin
    #1;
    clk_free = 1'b0;
    en_low = 1'b0;
    en_high = 1'b1;
    rst_n = 1'b0;
    fork
      forever #5 clk_free = ~clk_free;
    join_none

    // dec stays unknown through reset, as the comparators' latches are at power-up
    repeat (3) begin
      @(negedge clk_free);
      #2 count();
      @(posedge clk_free);
      #2 count();
    end
    $display("in reset: %0d unknown", total);

    // then through a whole calibration to valid, on known decisions
    rst_n = 1'b1;
    dec = 16'($urandom(seed));
    fork
      forever @(posedge clk_free) dec = 16'($urandom(seed));
    join_none
    repeat (CALIBRATION_EDGES) begin
      @(negedge clk_free);
      #1 count();
      @(posedge clk_free);
      #1 count();
    end
    $display("valid %b after %0d edges", running[91], CALIBRATION_EDGES);

    $display("reset_unknowns %0d of %0d", total, looks * 2 * OUTPUT_BITS);
    $finish;
  end

endmodule
