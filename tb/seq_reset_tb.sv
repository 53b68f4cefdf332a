// Sequencer reset test

`timescale 1ps / 1ps

module seq_reset_tb;

  localparam int HOLD_CYCLES = 8;
  localparam int PERIOD = 2222;

  logic clk450 = 1'bx;
  logic rst_n = 1'bx;
  logic en = 1'bx;
  logic div_en;
  logic clk_en;
  logic pre_en;
  logic tap_en;

  seq #(.RESET_HOLD_CYCLES(HOLD_CYCLES)) dut (
    .clk450(clk450),
    .rst_n (rst_n),
    .en    (en),
    .div_en(div_en),
    .clk_en(clk_en),
    .pre_en(pre_en),
    .tap_en(tap_en)
  );

  bit clock_on = 0;
  bit counting = 0;
  int samples = 0;
  int unknown_outputs = 0;
  int unknown_state = 0;
  int unknown_counters = 0;
  int unknown_synchronisers = 0;
  bit bursts_seen = 0;

  always #(PERIOD / 2) if (clock_on) clk450 = ~clk450;

  // Count unknown bits
  function automatic int unknown_bits(input logic [15:0] value, input int width);
    int count = 0;
    for (int bit_index = 0; bit_index < width; bit_index++)
      if ($isunknown(value[bit_index])) count++;
    return count;
  endfunction

  function automatic void sample(input string where);
    int outputs;
    int registers;
    if (!counting) return;
    samples++;
    outputs = unknown_bits({div_en, clk_en, pre_en, tap_en}, 4);
    unknown_outputs += outputs;
    unknown_state += unknown_bits(dut.state, $bits(dut.state));
    unknown_counters += unknown_bits(dut.hold_count, $bits(dut.hold_count)) +
                        unknown_bits(dut.fill_count, $bits(dut.fill_count));
    unknown_synchronisers += unknown_bits(dut.reset_sync, 2) + unknown_bits(dut.en_sync, 2);
    registers = unknown_bits(dut.state, $bits(dut.state)) +
                unknown_bits(dut.hold_count, $bits(dut.hold_count)) +
                unknown_bits(dut.fill_count, $bits(dut.fill_count)) +
                unknown_bits(dut.reset_sync, 2) + unknown_bits(dut.en_sync, 2);
    if (outputs + registers > 0 && samples < 1000)
      $display("seq_reset_tb: %s at %0.3f ns: outputs %b, state %b, hold_count %b, fill_count %b",
               where, $time / 1000.0, {div_en, clk_en, pre_en, tap_en}, dut.state,
               dut.hold_count, dut.fill_count);
    if (tap_en === 1'b1) bursts_seen = 1;
  endfunction

  // Sample mid-cycle
  always @(negedge clk450) if (clock_on) sample("mid-cycle");

  task automatic cycles(input int count);
    repeat (count) @(posedge clk450);
  endtask

  // Drive the stimulus
  initial begin
    $display("seq_reset_tb: RESET_HOLD_CYCLES %0d, clk450 period %0d ps", HOLD_CYCLES, PERIOD);

    // Power up with every input unknown
    // The clock stays unknown until reset is asserted. A clock with rst_n unknown would load the
    // registers before the test starts.
    #3000;
    $display("seq_reset_tb: before reset, clk450, rst_n and en unknown: outputs %b, state %b",
             {div_en, clk_en, pre_en, tap_en}, dut.state);

    // Assert reset, then start the clock with en still unknown
    $display("seq_reset_tb: reset asserted with clk450 and en unknown");
    rst_n = 1'b0;
    counting = 1;
    #100;
    sample("100 ps after rst_n fell");
    #1000;
    clk450 = 1'b0;
    clock_on = 1;
    cycles(4);

    // Release with en high
    $display("seq_reset_tb: release with en high, burst, sleep");
    #(PERIOD / 3);
    en = 1'b1;
    rst_n = 1'b1;
    cycles(HOLD_CYCLES + 12);
    #(PERIOD / 5);
    en = 1'b0;
    cycles(10);

    // Assert reset in RUN with the clock stopped
    $display("seq_reset_tb: reset in RUN with clk450 stopped and en unknown");
    #(PERIOD / 5);
    en = 1'b1;
    cycles(10);
    #(PERIOD / 4);
    clock_on = 0;
    #(PERIOD);
    en = 1'bx;
    rst_n = 1'b0;
    #1000;
    sample("1 ns after rst_n fell, clock stopped");
    #(PERIOD);
    clock_on = 1;
    cycles(3);

    // Release with en low, then a burst
    $display("seq_reset_tb: release with en low, then a burst");
    #(PERIOD / 2);
    en = 1'b0;
    rst_n = 1'b1;
    cycles(HOLD_CYCLES + 6);
    #(PERIOD / 3);
    en = 1'b1;
    cycles(12);

    // Pulse reset for 300 ps in RUN
    $display("seq_reset_tb: reset pulse of 300 ps in RUN");
    #(PERIOD / 3);
    rst_n = 1'b0;
    #300;
    sample("300 ps after rst_n fell");
    rst_n = 1'b1;
    cycles(HOLD_CYCLES + 12);
    #(PERIOD / 5);
    en = 1'b0;
    cycles(10);
    counting = 0;

    if (bursts_seen) $display("seq_reset_tb: tap_en rose during the run");
    else $display("seq_reset_tb: tap_en never rose during the run");
    $display("seq_reset_tb: %0d samples, unknown bits: outputs %0d, state %0d, counters %0d, synchronisers %0d",
             samples, unknown_outputs, unknown_state, unknown_counters, unknown_synchronisers);
    $display("unknown_outputs = %0d", unknown_outputs + unknown_state + unknown_counters +
             unknown_synchronisers);
    $finish(0);
  end

endmodule
