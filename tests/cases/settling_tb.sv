module settling_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        en = 1'b0;
  logic [15:0] dec = '0;

  wire [79:0] trim;
  wire [3:0]  fsel;
  wire        cal, ladder_on, valid, calibrated;
  wire [4:0]  code;

  sequencer dut (.*);

  always #5 clk = ~clk;

  // the msb's search is steered to its last trial, +last=N. Only the rising edges named in
  // +decide (bit m for the edge half a period after the slot's falling edge m) latch the
  // decision that the search needs, and every other rising edge latches its opposite.
  int          last;
  logic [7:0]  decide;
  int          slot_edge = -1;

  initial begin
    if (!$value$plusargs("last=%d", last) || !$value$plusargs("decide=%b", decide)) begin
      $display("usage: +last=N +decide=BITS");
      $finish;
    end
    #12 rst_n = 1'b1;
    #10 en = 1'b1;
    #2000 $display("no slot began");
    $finish;
  end

  always @(negedge clk) begin
    #1;
    if (slot_edge >= 0)
      slot_edge++;
    else if (fsel == 4'd0 && cal && trim[4:0] == 5'd16)
      slot_edge = 0;
    if (slot_edge >= 0)
      $display("edge %0d code %0d", slot_edge, trim[4:0]);
    if (slot_edge == 8)
      $finish;
  end

  always @(posedge clk)
    if (slot_edge >= 0 && slot_edge < 8)
      dec[0] <= decide[slot_edge] ? trim[4:0] > last : !(trim[4:0] > last);

endmodule
