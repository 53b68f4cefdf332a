// Real-number model bench

module tb_rnm;

  localparam int STEPS_PER_SLOT = 32;
  localparam int RUNS = 3;
  localparam int BEFORE = 2;
  localparam int ORDER = 8;
  localparam real SLOT = 1.0 / 3.6e9;

  logic clk_step = 1'b0;
  logic clk_slot = 1'b0;
  logic tap_en = 1'b0;
  logic din_i = 1'b0;
  logic din_q = 1'b0;

  real vdd, r_branch, c_par;
  real l_series, c_shunt, l_load, q_inductor, r_load, f_carrier, step;
  real source_fir, c_fir, load_fir;
  real source_one, c_one, load_one;

  int samples, tap_on, stream_file, out_file, every;
  string stream_path, out_path;

  // Streams through the taps as characterised
  jinfirpa_rnm #(.STEPS(STEPS_PER_SLOT), .RUNS(RUNS), .BEFORE(BEFORE), .ORDER(ORDER)) fir (
    .clk_slot(clk_slot), .clk_step(clk_step), .tap_en(tap_en), .din_i(din_i), .din_q(din_q),
    .vdd(vdd), .step(step), .v_source(source_fir), .c_array(c_fir)
  );

  // The same streams through one tap of equal total capacitance
  jinfirpa_rnm #(.STEPS(STEPS_PER_SLOT), .RUNS(RUNS), .BEFORE(BEFORE), .ORDER(ORDER)) one (
    .clk_slot(clk_slot), .clk_step(clk_step), .tap_en(tap_en), .din_i(din_i), .din_q(din_q),
    .vdd(vdd), .step(step), .v_source(source_one), .c_array(c_one)
  );

  match_network network_fir (
    .clk_step(clk_step), .step(step), .v_source(source_fir), .r_array(r_branch), .c_array(c_fir),
    .c_top(c_par), .l_series(l_series), .c_shunt(c_shunt), .l_load(l_load),
    .q_inductor(q_inductor), .r_load(r_load), .f_carrier(f_carrier), .v_load(load_fir)
  );

  match_network network_one (
    .clk_step(clk_step), .step(step), .v_source(source_one), .r_array(r_branch), .c_array(c_one),
    .c_top(c_par), .l_series(l_series), .c_shunt(c_shunt), .l_load(l_load),
    .q_inductor(q_inductor), .r_load(r_load), .f_carrier(f_carrier), .v_load(load_one)
  );

  // Load one model's ports
  // The first line holds the clock's timing error (its sigma, lag in slots and seed), the phase
  // of the first slot and ORDER autoregressive coefficients. Each port's line then holds its
  // capacitance, stream delay, inversion and level in sleep, its edge times after the slot's
  // start and their spreads for each direction, phase, run and run before, and its sensitivities
  // to the timing error for each direction, phase, lone slot or not and boundary.
  task automatic load_ports(input string name);
    string path;
    int file, code, delay, invert, idle, lag, first;
    bit bad;
    longint seed;
    real c, value, sigma, ar [ORDER];
    real edges [2][4][RUNS][BEFORE];
    real spread [2][4][RUNS][BEFORE];
    real swing [2][4][2][2];

    if (!$value$plusargs({name, "=%s"}, path)) begin
      $display("tb_rnm: missing +%s", name);
      $fatal(1);
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("tb_rnm: cannot open %s", path);
      $fatal(1);
    end

    // Read the clock's timing error
    code = $fscanf(file, "%f %d %d %d", sigma, lag, seed, first);
    bad = (code != 4 || sigma < 0.0 || lag < 1 || lag > 7 || seed <= 0 || first < 0 || first > 3);
    for (int k = 0; k < ORDER; k++) begin
      code = $fscanf(file, "%f", ar[k]);
      if (code != 1) bad = 1'b1;
    end
    if (bad) begin
      $display("tb_rnm: %s: the timing error line is missing or garbled", path);
      $fatal(1);
    end

    for (int j = 0; j < 18; j++) begin
      code = $fscanf(file, "%f %d %d %d", c, delay, invert, idle);
      bad = (code != 4 || c < 0.0 || delay < 0 || delay > 15);
      for (int d = 0; d < 2; d++)
        for (int p = 0; p < 4; p++)
          for (int r = 0; r < RUNS; r++)
            for (int b = 0; b < BEFORE; b++) begin
              code = $fscanf(file, "%f", value);
              if (code != 1 || value < 0.0 || value > 2.5 * SLOT) bad = 1'b1;
              edges[d][p][r][b] = value;
            end
      for (int d = 0; d < 2; d++)
        for (int p = 0; p < 4; p++)
          for (int r = 0; r < RUNS; r++)
            for (int b = 0; b < BEFORE; b++) begin
              code = $fscanf(file, "%f", value);
              if (code != 1 || value < 0.0 || value > SLOT) bad = 1'b1;
              spread[d][p][r][b] = value;
            end
      for (int d = 0; d < 2; d++)
        for (int p = 0; p < 4; p++)
          for (int l = 0; l < 2; l++)
            for (int b = 0; b < 2; b++) begin
              code = $fscanf(file, "%f", value);
              if (code != 1) bad = 1'b1;
              swing[d][p][l][b] = value;
            end
      if (bad) begin
        $display("tb_rnm: %s: port %0d is missing or garbled", path, j + 1);
        $fatal(1);
      end
      if (name == "ports_fir") begin
        fir.port_c[j] = c;
        fir.port_delay[j] = delay;
        fir.port_invert[j] = invert[0];
        fir.port_idle[j] = idle[0];
        for (int d = 0; d < 2; d++)
          for (int p = 0; p < 4; p++) begin
            for (int r = 0; r < RUNS; r++)
              for (int b = 0; b < BEFORE; b++) begin
                fir.port_edge[j][d][p][r][b] = edges[d][p][r][b];
                fir.port_spread[j][d][p][r][b] = spread[d][p][r][b];
              end
            for (int l = 0; l < 2; l++)
              for (int b = 0; b < 2; b++) fir.port_swing[j][d][p][l][b] = swing[d][p][l][b];
          end
      end else begin
        one.port_c[j] = c;
        one.port_delay[j] = delay;
        one.port_invert[j] = invert[0];
        one.port_idle[j] = idle[0];
        for (int d = 0; d < 2; d++)
          for (int p = 0; p < 4; p++) begin
            for (int r = 0; r < RUNS; r++)
              for (int b = 0; b < BEFORE; b++) begin
                one.port_edge[j][d][p][r][b] = edges[d][p][r][b];
                one.port_spread[j][d][p][r][b] = spread[d][p][r][b];
              end
            for (int l = 0; l < 2; l++)
              for (int b = 0; b < 2; b++) one.port_swing[j][d][p][l][b] = swing[d][p][l][b];
          end
      end
    end
    $fclose(file);

    if (name == "ports_fir") begin
      fir.jitter_sigma = sigma;
      fir.jitter_lag = lag;
      fir.jitter_state = seed;
      fir.first_phase = first;
      for (int k = 0; k < ORDER; k++) fir.jitter_ar[k] = ar[k];
    end else begin
      one.jitter_sigma = sigma;
      one.jitter_lag = lag;
      one.jitter_state = seed;
      one.first_phase = first;
      for (int k = 0; k < ORDER; k++) one.jitter_ar[k] = ar[k];
    end
  endtask

  function automatic real real_arg(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) begin
      $display("tb_rnm: missing +%s", name);
      $fatal(1);
    end
    return value;
  endfunction

  initial begin
    int code, bit_i, bit_q;

    // Read the corner's parameters
    vdd = real_arg("vdd");
    r_branch = real_arg("r_branch");
    c_par = real_arg("c_par");
    l_series = real_arg("l_series");
    c_shunt = real_arg("c_shunt");
    l_load = real_arg("l_load");
    q_inductor = real_arg("q_inductor");
    r_load = real_arg("r_load");
    f_carrier = 900e6;
    step = SLOT / STEPS_PER_SLOT;
    if (!$value$plusargs("samples=%d", samples) || !$value$plusargs("tap_on=%d", tap_on) ||
        !$value$plusargs("streams=%s", stream_path) || !$value$plusargs("out=%s", out_path)) begin
      $display("tb_rnm: needs +samples, +tap_on, +streams and +out");
      $fatal(1);
    end
    if (!$value$plusargs("every=%d", every)) every = 4;
    if (every < 1 || STEPS_PER_SLOT % every != 0) begin
      $display("tb_rnm: +every=%0d does not divide a slot's %0d steps", every, STEPS_PER_SLOT);
      $fatal(1);
    end

    load_ports("ports_fir");
    load_ports("ports_one");
    stream_file = $fopen(stream_path, "r");
    out_file = $fopen(out_path, "w");
    if (stream_file == 0 || out_file == 0) begin
      $display("tb_rnm: cannot open %s or %s", stream_path, out_path);
      $fatal(1);
    end
    $fdisplay(out_file, "time vload_fir vload_one");
    $display("tb_rnm: %0d samples, taps on at sample %0d", samples, tap_on);

    // Run two slots a sample, the streams changing before each I slot
    for (int n = 0; n < samples; n++) begin
      code = $fscanf(stream_file, "%d %d\n", bit_i, bit_q);
      if (code != 2) begin
        $display("tb_rnm: stream file ends or is garbled at sample %0d", n);
        $fatal(1);
      end
      din_i = bit_i[0];
      din_q = bit_q[0];
      tap_en = n >= tap_on;

      for (int slot = 0; slot < 2; slot++) begin
        #1 clk_slot = 1'b1;
        #1 clk_slot = 1'b0;
        for (int s = 1; s <= STEPS_PER_SLOT; s++) begin
          #1 clk_step = 1'b1;
          #1 clk_step = 1'b0;
          if (s % every == 0)
            $fdisplay(out_file, "%.12e %.9e %.9e", ((2 * n + slot) * STEPS_PER_SLOT + s) * step,
                      load_fir, load_one);
        end
      end
      if (n % 8192 == 8191) $display("tb_rnm: %0d samples", n + 1);
    end

    $fclose(out_file);
    $display("tb_rnm: done");
    $finish;
  end

endmodule
