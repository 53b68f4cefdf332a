// Matching network of the benches, half circuit

module match_network (
  input  logic clk_step,
  input  real  step,
  input  real  v_source,
  input  real  r_array,
  input  real  c_array,
  input  real  c_top,
  input  real  l_series,
  input  real  c_shunt,
  input  real  l_load,
  input  real  q_inductor,
  input  real  r_load,
  input  real  f_carrier,
  output real  v_load
);

  // Element states, voltage and current of each reactance
  real v_ca, i_ca;
  real v_ct, i_ct;
  real v_cs, i_cs;
  real i_l1, v_l1;
  real i_l2, v_l2;

  initial begin
    v_ca = 0.0;
    i_ca = 0.0;
    v_ct = 0.0;
    i_ct = 0.0;
    v_cs = 0.0;
    i_cs = 0.0;
    i_l1 = 0.0;
    v_l1 = 0.0;
    i_l2 = 0.0;
    v_l2 = 0.0;
    v_load = 0.0;
  end

  // Take one trapezoidal step
  // Each capacitor is a conductance 2C/h with a history current, each inductor a conductance
  // h/2L with a history current, as in SPICE. The differential network is solved as its half:
  // the load's 50 ohm becomes 25 ohm to the mid-point and the shunt capacitor doubles.
  always @(posedge clk_step) begin
    real w0, r1, r2, g_ca, j_ca, g_ct, j_ct, g_cs, j_cs;
    real g_1, j_1, g_2, j_2, g_b, j_b, alpha, beta, v_top, v_mid;

    w0 = 2.0 * 3.14159265358979 * f_carrier;
    r1 = w0 * l_series / q_inductor;
    r2 = w0 * l_load / q_inductor + r_load / 2.0;

    // Companion models
    g_ca = 2.0 * c_array / step;
    j_ca = g_ca * v_ca + i_ca;
    g_ct = 2.0 * c_top / step;
    j_ct = g_ct * v_ct + i_ct;
    g_cs = 2.0 * (2.0 * c_shunt) / step;
    j_cs = g_cs * v_cs + i_cs;
    g_1 = step / (2.0 * l_series);
    j_1 = i_l1 + g_1 * v_l1;
    g_2 = step / (2.0 * l_load);
    j_2 = i_l2 + g_2 * v_l2;

    // Fold each series resistance into its branch
    g_b = g_ca / (1.0 + g_ca * r_array);
    j_b = j_ca / (1.0 + g_ca * r_array);
    j_1 = j_1 / (1.0 + g_1 * r1);
    g_1 = g_1 / (1.0 + g_1 * r1);
    j_2 = j_2 / (1.0 + g_2 * r2);
    g_2 = g_2 / (1.0 + g_2 * r2);

    // Solve the mid node in terms of the top plate, then the top plate
    alpha = g_1 / (g_1 + g_cs + g_2);
    beta = (j_1 + j_cs - j_2) / (g_1 + g_cs + g_2);
    v_top = (g_b * v_source - j_b + j_ct + g_1 * beta - j_1) / (g_b + g_ct + g_1 * (1.0 - alpha));
    v_mid = alpha * v_top + beta;

    // Update the element states
    i_ca = g_b * (v_source - v_top) - j_b;
    v_ca = v_source - v_top - r_array * i_ca;
    i_ct = g_ct * v_top - j_ct;
    v_ct = v_top;
    i_l1 = g_1 * (v_top - v_mid) + j_1;
    v_l1 = v_top - v_mid - r1 * i_l1;
    i_l2 = g_2 * v_mid + j_2;
    v_l2 = v_mid - r2 * i_l2;
    i_cs = g_cs * v_mid - j_cs;
    v_cs = v_mid;

    // Differential load voltage
    v_load = r_load * i_l2;
  end

endmodule
