// Sequencer for d_cosim

module seq_cosim #(
  parameter RESET_HOLD_CYCLES = 4096
) (
  input  wire [2:0] in_vec,
  output wire [3:0] out_vec
);

  seq #(
    .RESET_HOLD_CYCLES(RESET_HOLD_CYCLES)
  ) core (
    .rst_n (in_vec[2]),
    .en    (in_vec[1]),
    .clk450(in_vec[0]),
    .div_en(out_vec[3]),
    .clk_en(out_vec[2]),
    .pre_en(out_vec[1]),
    .tap_en(out_vec[0])
  );

endmodule
