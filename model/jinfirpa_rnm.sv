// jinfirpa real-number model

module jinfirpa_rnm #(
  parameter int TAPS = 9,
  parameter int LINE = 16,
  parameter int STEPS = 32,
  parameter int RUNS = 3,
  parameter int BEFORE = 2,
  parameter int ORDER = 8,
  parameter int RING_SLOTS = 4
) (
  input  logic clk_slot,
  input  logic clk_step,
  input  logic tap_en,
  input  logic din_i,
  input  logic din_q,
  input  real  vdd,
  input  real  step,
  output real  v_source,
  output real  c_array
);

  localparam int PORTS = 2 * TAPS;
  localparam int RING = RING_SLOTS * STEPS;
  localparam int HISTORY = ORDER + 8;

  // Array ports rfp1..rfp9 then rfn1..rfn9, each with the capacitance it drives, the stream
  // sample it carries (0 for the first tap), whether it carries the stream inverted and its level
  // in sleep. Each edge lands a time after its slot's start that depends on its direction, the
  // slot's phase, the slots that the level it ends has held (1 .. RUNS, the last for every longer
  // run) and the slots of the level before that (1 .. BEFORE), with a seeded normal draw of that
  // class's spread. It also moves with the clock's timing error at the slot boundary lag slots
  // back and the one after it, by a sensitivity of its direction, phase and whether it ends a
  // lone slot. The bench loads them from the characterisation before the first slot.
  real              port_c [PORTS];
  int               port_delay [PORTS];
  logic [PORTS-1:0] port_invert;
  logic [PORTS-1:0] port_idle;
  real              port_edge [PORTS][2][4][RUNS][BEFORE];
  real              port_spread [PORTS][2][4][RUNS][BEFORE];
  real              port_swing [PORTS][2][4][2][2];

  // The clock's timing error at each slot boundary, an autoregressive sequence of seeded normal
  // draws, and the phase of the first slot
  real              jitter_ar [ORDER];
  real              jitter_sigma;
  int               jitter_lag;
  longint unsigned  jitter_state;
  real              jitter [HISTORY];
  int               first_phase;

  logic [LINE-1:0]  i_line;
  logic [LINE-1:0]  q_line;
  logic [PORTS-1:0] level;
  int               run [PORTS];
  int               earlier [PORTS];
  real              last_at [PORTS];
  real              last_share [PORTS];
  logic [1:0]       phase;
  logic             started;

  // Each side's drive, the capacitance-weighted mean of its ports' levels, as the p side's less
  // the n side's, with its changes still to come, one entry a step
  real     drive;
  real     ring [RING];
  longint  slot_count;
  int      count;

  initial begin
    phase = 2'd3;
    i_line = '0;
    q_line = '0;
    level = '0;
    started = 1'b0;
    drive = 0.0;
    slot_count = -1;
    count = STEPS;
    v_source = 0.0;
    c_array = 0.0;
    for (int k = 0; k < HISTORY; k++) jitter[k] = 0.0;
    for (int k = 0; k < RING; k++) ring[k] = 0.0;
    for (int j = 0; j < PORTS; j++) begin
      run[j] = RUNS;
      earlier[j] = BEFORE;
      last_at[j] = -1.0e9;
      last_share[j] = 0.0;
    end
  end

  // Draw a uniform number in (0, 1) from a 64-bit xorshift, and a normal one from two of them
  function automatic real uniform();
    jitter_state = jitter_state ^ (jitter_state << 13);
    jitter_state = jitter_state ^ (jitter_state >> 7);
    jitter_state = jitter_state ^ (jitter_state << 17);
    return (real'(jitter_state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real normal();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(6.283185307179586 * uniform());
  endfunction

  // Split a change between the two samples around it
  // The network's trapezoidal steps then carry its charge at its exact time, not at the next step.
  task automatic deposit(input real at, input real share);
    longint k0;
    int first, second;
    k0 = longint'($floor(at + 0.5));
    first = int'(k0 % longint'(RING));
    second = (first + 1) % RING;
    ring[first] += (real'(k0) + 0.5 - at) * share;
    ring[second] += (at + 0.5 - real'(k0)) * share;
  endtask

  // Take the next step's change
  task automatic advance();
    int k;
    count = count + 1;
    k = int'((slot_count * longint'(STEPS) + longint'(count)) % longint'(RING));
    drive = drive + ring[k];
    ring[k] = 0.0;
    v_source = 0.5 * vdd * drive;
  endtask

  // Shift the delay lines and place each port's edge
  // Phases p0..p3 send I, /Q, /I, Q, and the lines move at the start of each I slot. Every unit's
  // driver resistance times its capacitance is the same, so each side's ports in parallel are one
  // branch driven by the capacitance-weighted mean of their levels, and the network sees half the
  // difference of the two sides.
  always @(posedge clk_slot) begin
    logic data, next;
    real total_p, total_n, share, after, at, earliest, latest, spread;
    int lone, edge_dir;

    if (count != STEPS) begin
      $display("jinfirpa_rnm: %0d steps in a slot, %0d expected", count, STEPS);
      $fatal(1);
    end
    slot_count = slot_count + 1;
    count = 0;

    phase = started ? phase + 2'd1 : first_phase[1:0];
    if (!phase[0]) begin
      i_line = {i_line[LINE-2:0], din_i};
      q_line = {q_line[LINE-2:0], din_q};
    end

    // Draw the timing error of this slot's boundary
    for (int k = HISTORY - 1; k > 0; k--) jitter[k] = jitter[k - 1];
    jitter[0] = jitter_sigma * normal();
    for (int k = 0; k < ORDER; k++) jitter[0] += jitter_ar[k] * jitter[k + 1];

    total_p = 0.0;
    total_n = 0.0;
    for (int j = 0; j < PORTS; j++) begin
      if (j < TAPS) total_p += port_c[j];
      else total_n += port_c[j];
    end

    // Start from the sleep levels
    if (!started) begin
      drive = 0.0;
      for (int j = 0; j < PORTS; j++) begin
        level[j] = port_idle[j];
        if (level[j]) drive += (j < TAPS) ? port_c[j] / total_p : -port_c[j] / total_n;
      end
      started = 1'b1;
    end

    earliest = real'(slot_count * longint'(STEPS)) + 0.5;
    latest = real'((slot_count + longint'(RING_SLOTS) - 1) * longint'(STEPS)) - 1.0;
    for (int j = 0; j < PORTS; j++) begin
      data = phase[0] ? q_line[port_delay[j]] : i_line[port_delay[j]];
      if (phase == 2'd1 || phase == 2'd2) data = !data;
      next = tap_en ? data ^ port_invert[j] : port_idle[j];
      if (next == level[j]) begin
        if (run[j] < RUNS) run[j] = run[j] + 1;
        continue;
      end

      edge_dir = next ? 1 : 0;
      lone = (run[j] == 1) ? 1 : 0;
      spread = port_spread[j][edge_dir][phase][run[j] - 1][earlier[j] - 1];
      after = port_edge[j][edge_dir][phase][run[j] - 1][earlier[j] - 1]
            + port_swing[j][edge_dir][phase][lone][0] * jitter[jitter_lag]
            + port_swing[j][edge_dir][phase][lone][1] * jitter[jitter_lag - 1];
      if (spread > 0.0) after += spread * normal();
      at = real'(slot_count * longint'(STEPS)) + after / step;
      if (at < earliest) at = earliest;
      if (at > latest) at = latest;
      share = (j < TAPS) ? port_c[j] / total_p : -port_c[j] / total_n;
      if (!next) share = -share;

      // A pulse whose end lands before its start is dropped, as the slow corners drop lone pulses
      if (at <= last_at[j]) begin
        deposit(last_at[j], -last_share[j]);
        last_at[j] = -1.0e9;
        last_share[j] = 0.0;
      end else begin
        deposit(at, share);
        last_at[j] = at;
        last_share[j] = share;
      end
      level[j] = next;
      earlier[j] = (run[j] < BEFORE) ? run[j] : BEFORE;
      run[j] = 1;
    end

    c_array = total_p;
    advance();
  end

  always @(negedge clk_step) begin
    if (started && count < STEPS) advance();
  end

endmodule
