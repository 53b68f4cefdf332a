// jinfirpa real-number model

module jinfirpa_rnm #(
  parameter int TAPS = 9,
  parameter int LINE = 16
) (
  input  logic clk_slot,
  input  logic tap_en,
  input  logic din_i,
  input  logic din_q,
  input  real  vdd,
  output real  v_source,
  output real  c_array
);

  localparam int PORTS = 2 * TAPS;

  // Array ports rfp1..rfp9 then rfn1..rfn9, each with the capacitance it drives, the stream
  // sample it carries (0 for the first tap) and whether it carries the stream inverted. The
  // bench loads them from the characterisation before the first slot.
  real             port_c [PORTS];
  int              port_delay [PORTS];
  logic [PORTS-1:0] port_invert;
  logic [PORTS-1:0] port_idle;

  logic [LINE-1:0]  i_line;
  logic [LINE-1:0]  q_line;
  logic [PORTS-1:0] level;
  logic [1:0]       phase;

  initial begin
    phase = 2'd3;
    i_line = '0;
    q_line = '0;
    level = '0;
  end

  // Shift the delay lines and form each port's slot
  // Phases p0..p3 send I, /Q, /I, Q, and the lines move at the start of each I slot. Every unit's
  // driver resistance times its capacitance is the same, so each side's ports in parallel are one
  // branch driven by the capacitance-weighted mean of their levels, and the network sees half the
  // difference of the two sides.
  always @(posedge clk_slot) begin
    logic data;
    real share_p, share_n, total_p, total_n;

    phase = phase + 2'd1;
    if (!phase[0]) begin
      i_line = {i_line[LINE-2:0], din_i};
      q_line = {q_line[LINE-2:0], din_q};
    end

    share_p = 0.0;
    share_n = 0.0;
    total_p = 0.0;
    total_n = 0.0;
    for (int j = 0; j < PORTS; j++) begin
      data = phase[0] ? q_line[port_delay[j]] : i_line[port_delay[j]];
      if (phase == 2'd1 || phase == 2'd2) data = !data;
      level[j] = tap_en ? data ^ port_invert[j] : port_idle[j];
      if (j < TAPS) begin
        total_p += port_c[j];
        if (level[j]) share_p += port_c[j];
      end else begin
        total_n += port_c[j];
        if (level[j]) share_n += port_c[j];
      end
    end

    c_array = total_p;
    v_source = 0.5 * vdd * (share_p / total_p - share_n / total_n);
  end

endmodule
