// nerpipe logic for d_cosim

// Keep one input and one output vector, because vlnggen reorders separate ports.
module nerpipe_cosim (
  input  logic [5:0]  in_vec,
  output logic [12:0] out_vec
);

  nerpipe_logic logic_core (
    .clk      (in_vec[5]),
    .rst_n    (in_vec[4]),
    .dec_a_hi (in_vec[3]),
    .dec_a_lo (in_vec[2]),
    .dec_b_hi (in_vec[1]),
    .dec_b_lo (in_vec[0]),
    .sample   (out_vec[12]),
    .hold     (out_vec[11]),
    .last     (out_vec[10]),
    .clear    (out_vec[9]),
    .valid    (out_vec[8]),
    .code     (out_vec[7:0])
  );

endmodule
