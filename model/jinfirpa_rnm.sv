// jinfirpa real-number model

module jinfirpa_rnm #(
  parameter int TAPS = 9,
  parameter logic [TAPS*8-1:0] WEIGHTS = {8'd1, 8'd3, 8'd5, 8'd7, 8'd8, 8'd7, 8'd5, 8'd3, 8'd1},
  parameter logic [TAPS-1:0] SLEEP_HIGH = 9'b000011100
) (
  input  logic clk_slot,
  input  logic tap_en,
  input  logic din_i,
  input  logic din_q,
  input  real  vdd,
  input  real  ron_unit,
  input  real  c_unit,
  input  real  c_par,
  output real  v_array,
  output real  r_array,
  output real  c_array,
  output real  c_top
);

  logic [TAPS-1:0] i_line;
  logic [TAPS-1:0] q_line;
  logic [TAPS-1:0] rfp;
  logic [1:0]      phase;
  int              units;

  function automatic int weight(input int k);
    return int'(WEIGHTS[(TAPS-1-k)*8 +: 8]);
  endfunction

  // Count the units of a side
  initial begin
    units = 0;
    for (int k = 0; k < TAPS; k++) units += weight(k);
    phase = 2'd3;
    i_line = '0;
    q_line = '0;
  end

  // Shift the delay lines and form each tap's slot
  // Phases p0..p3 send I, /Q, /I, Q, and the lines move at the start of each I slot, so tap k
  // sends 2k slots after tap 0.
  always @(posedge clk_slot) begin
    logic [TAPS-1:0] level;

    phase = phase + 2'd1;
    if (!phase[0]) begin
      i_line = {i_line[TAPS-2:0], din_i};
      q_line = {q_line[TAPS-2:0], din_q};
    end

    case (phase)
      2'd0: level = i_line;
      2'd1: level = ~q_line;
      2'd2: level = ~i_line;
      default: level = q_line;
    endcase
    rfp = tap_en ? level : SLEEP_HIGH;
  end

  // Share the bottom plates' charge at the top plates
  // Every tap's driver resistance times its capacitance is ron_unit * c_unit, so the taps in
  // parallel are one branch driven by the weighted mean of the bottom-plate levels.
  always @* begin
    real share;

    share = 0.0;
    for (int k = 0; k < TAPS; k++)
      if (rfp[k]) share += weight(k);
    v_array = vdd * share / units;
    r_array = ron_unit / units;
    c_array = c_unit * units;
    c_top = c_par;
  end

endmodule
