// vlnggen reorders ports, so the cosimulated top has one input and one output vector.
// Every output leaves inverted, because the kit inverter that buffers it at the
// top level restores the level.
module sequencer_cosim (
  input  logic [18:0] in,
  output logic [92:0] out
);

  logic [92:0] level;

  sequencer sequencer (
    .clk        (in[0]),
    .rst_n      (in[1]),
    .en         (in[2]),
    .dec        (in[18:3]),
    .trim       (level[79:0]),
    .fsel       (level[83:80]),
    .cal        (level[84]),
    .ladder_on  (level[85]),
    .code       (level[90:86]),
    .valid      (level[91]),
    .calibrated (level[92])
  );

  assign out = ~level;

endmodule
