module sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic [15:0] dec,
  output logic [79:0] trim,
  output logic [3:0]  fsel,
  output logic        cal,
  output logic        ladder_on,
  output logic [4:0]  code,
  output logic        valid,
  output logic        calibrated
);

  localparam int COMPARATORS = 16;
  localparam int WAIT_CYCLES = 8;
  // a slot's first edge applies code 16 with the fine tap. The first two trials
  // step Vcal by 16 and 8 codes, so each waits one more cycle for the trim mux
  // to settle at ss cold before its decision is taken
  localparam int SLOT_CYCLES = 8;
  // last decision to valid
  localparam int SETTLE_CYCLES = 4;
  localparam int CALIBRATION_CYCLES = WAIT_CYCLES + COMPARATORS * SLOT_CYCLES + SETTLE_CYCLES;
  localparam logic [4:0] FIRST_TRIAL = 5'b10000;

  typedef enum logic [2:0] {IDLE, WAIT, SEARCH, SETTLE, RUN} state_t;

  // en low stops the clock, so it has to clear asynchronously
  logic clear_n;
  assign clear_n = rst_n & en;

  state_t           state;
  // number of the last falling edge since en, counted from 1
  logic [7:0]       cycle;
  logic [2:0]       step;
  logic [15:0][4:0] trim_q;

  // search datapath
  logic       start_slot;
  logic [3:0] start_index;
  logic       resolve;
  logic       finish;
  logic [4:0] mask;
  logic [4:0] resolved;

  always_comb begin
    start_slot  = (state == WAIT && cycle == 8'(WAIT_CYCLES) && cal)
               || (state == SEARCH && step == 3'(SLOT_CYCLES - 1) && fsel != 4'(COMPARATORS - 1));
    start_index = state == WAIT ? 4'd0 : fsel + 4'd1;
    finish      = state == SEARCH && step == 3'(SLOT_CYCLES - 1) && fsel == 4'(COMPARATORS - 1);

    // bit resolved at each step
    case (step)
      3'd2:    mask = 5'b10000;
      3'd4:    mask = 5'b01000;
      3'd5:    mask = 5'b00100;
      3'd6:    mask = 5'b00010;
      3'd7:    mask = 5'b00001;
      default: mask = 5'b00000;
    endcase
    resolve     = state == SEARCH && mask != 5'd0;
    // dec 1 means the threshold is below the reference, so the bit under trial drops
    resolved    = (trim_q[fsel] & ~mask) | (dec[fsel] ? 5'd0 : mask) | (mask >> 1);
  end

  // ones count
  logic [3:0] ones;
  always_comb begin
    ones = 4'd0;
    for (int i = 1; i < COMPARATORS; i++)
      ones = ones + 4'(dec[i]);
  end

  always_ff @(negedge clk or negedge clear_n)
    if (!clear_n) begin
      state     <= IDLE;
      cycle     <= 8'd0;
      step      <= 3'd0;
      fsel      <= 4'd0;
      cal       <= 1'b0;
      ladder_on <= 1'b0;
      valid     <= 1'b0;
      code      <= 5'd0;
    end else begin
      code <= dec[0] ? 5'd16 + 5'(ones) : 5'd15 - 5'(ones);
      if (state != RUN)
        cycle <= cycle + 8'd1;
      case (state)
        IDLE: begin
          ladder_on <= 1'b1;
          cal       <= !calibrated;
          state     <= WAIT;
        end
        WAIT:
          if (cycle == 8'(WAIT_CYCLES)) begin
            if (cal) begin
              fsel  <= 4'd0;
              step  <= 3'd0;
              state <= SEARCH;
            end else begin
              valid <= calibrated;
              state <= RUN;
            end
          end
        SEARCH:
          if (step != 3'(SLOT_CYCLES - 1))
            step <= step + 3'd1;
          else if (!finish) begin
            fsel <= start_index;
            step <= 3'd0;
          end else begin
            cal   <= 1'b0;
            state <= SETTLE;
          end
        SETTLE:
          if (cycle == 8'(CALIBRATION_CYCLES)) begin
            valid <= calibrated;
            state <= RUN;
          end
        default: ;
      endcase
    end

  // trims and the flag survive power-down
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      trim_q     <= '0;
      calibrated <= 1'b0;
    end else begin
      for (int k = 0; k < COMPARATORS; k++) begin
        if (resolve && fsel == 4'(k))
          trim_q[k] <= resolved;
        if (start_slot && start_index == 4'(k))
          trim_q[k] <= FIRST_TRIAL;
      end
      if (finish)
        calibrated <= 1'b1;
    end

  assign trim = trim_q;

endmodule
