// Sequencer testbench

`timescale 1ps / 1ps

module seq_tb;

  localparam int HOLD_CYCLES = 16;
  localparam int PERIOD = 2222;
  localparam int RANDOM_CYCLES = 4000;
  localparam int SEED = 4507;
  localparam int MIN_TAP_EDGES = 3;
  localparam logic [3:0] SLEEP_OUTPUTS = 4'b1010;

  typedef enum {
    RESET,
    HOLD,
    SLEEP,
    CLOCK_ON,
    FILL,
    PRECHARGE_OFF,
    RUN,
    TAP_OFF,
    PRECHARGE_ON,
    INVALID
  } phase_t;

  logic clk450 = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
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

  always #(PERIOD / 2) clk450 = ~clk450;

  int failures = 0;
  int edge_count = 0;
  time rise_time = 0;
  int en_high_edges = 0;
  logic [2:0] en_samples = 3'b000;
  int seed = SEED;

  bit reset_seen = 0;
  bit active = 0;
  int release_edge = 0;
  int div_rise_edge = 0;
  int clk_rise_edge = -1000;
  time clk_rise_time = 0;
  int clk_fall_edge = -1000;
  int pre_fall_edge = -1000;
  int pre_rise_edge = -1000;
  int tap_rise_edge = -1000;
  int tap_fall_edge = -1000;
  int bursts = 0;

  logic [3:0] outputs;
  logic [3:0] last_outputs = 4'b0000;
  phase_t observed = RESET;

  bit fall_pending = 0;
  int fall_edge = 0;
  bit fall_in_run = 0;
  phase_t fall_phase = RESET;
  int sleep_checks = 0;
  int awake_checks = 0;
  int toggles[RESET:INVALID];

  function automatic string phase_name(input phase_t phase);
    case (phase)
      RESET:         return "RESET";
      HOLD:          return "HOLD";
      SLEEP:         return "SLEEP";
      CLOCK_ON:      return "CLOCK_ON";
      FILL:          return "FILL";
      PRECHARGE_OFF: return "PRECHARGE_OFF";
      RUN:           return "RUN";
      TAP_OFF:       return "TAP_OFF";
      PRECHARGE_ON:  return "PRECHARGE_ON";
      default:       return "INVALID";
    endcase
  endfunction

  function automatic void fail(input string message);
    failures++;
    $display("FAIL edge %0d at %0.3f ns: %s", edge_count, $time / 1000.0, message);
  endfunction

  // Count rising edges
  // The count and en history update in the active region, ahead of the flip-flops' outputs. A step
  // on edge n sees en as sampled on edge n-2, behind the two-flop synchroniser.
  always @(posedge clk450) begin
    edge_count = edge_count + 1;
    rise_time = $time;
    en_high_edges = en === 1'b1 ? en_high_edges + 1 : 0;
    en_samples = {en_samples[1:0], en};
  end

  // Track reset
  always @(negedge rst_n) begin
    reset_seen = 1;
    active = 0;
    fall_pending = 0;
  end

  always @(posedge rst_n) release_edge = edge_count;

  // Check output timing
  always @(div_en, clk_en, pre_en, tap_en) begin
    if (reset_seen && rst_n === 1'b1) begin
      if ($time != rise_time)
        fail($sformatf("outputs changed to %b %0d ps after a rising edge", {div_en, clk_en, pre_en,
             tap_en}, $time - rise_time));
    end
  end

  // Track en against the observed state
  always @(en) begin
    if (reset_seen) toggles[rst_n === 1'b1 ? observed : RESET]++;
  end

  always @(negedge en) begin
    if (active) begin
      fall_pending = 1;
      fall_edge = edge_count;
      fall_phase = observed;
      fall_in_run = observed == RUN && en_high_edges >= 2;
    end
  end

  always @(posedge en) fall_pending = 0;

  // Check every edge
  always @(posedge clk450) begin
    #20;
    check_edge();
  end

  function automatic void check_edge();
    int changes;

    outputs = {div_en, clk_en, pre_en, tap_en};
    if (!reset_seen) return;

    if ($isunknown(outputs)) fail($sformatf("unknown outputs %b", outputs));

    if (rst_n !== 1'b1) begin
      if (outputs !== 4'b0000)
        fail($sformatf("outputs %b in reset, expected 0000", outputs));
      last_outputs = outputs;
      observed = RESET;
      return;
    end

    // Check reset release
    if (!last_outputs[3] && outputs[3]) begin
      div_rise_edge = edge_count;
      active = 1;
      if (edge_count - release_edge > 3)
        fail($sformatf("div_en rose %0d edges after rst_n, limit 3", edge_count - release_edge));
      if (!(!last_outputs[1] && outputs[1]))
        fail("div_en and pre_en did not rise on the same edge");
    end

    if (active) begin
      // Check invariants
      if (!div_en) fail("div_en low out of reset");
      if (tap_en && pre_en) fail("tap_en high while pre_en is high");
      if (tap_en && !clk_en) fail("tap_en high while clk_en is low");
      if (!pre_en && !clk_en) fail("pre_en low while clk_en is low");

      changes = 0;
      for (int bit_index = 0; bit_index < 3; bit_index++)
        if (outputs[bit_index] != last_outputs[bit_index]) changes++;
      if (changes > 1 && last_outputs[3])
        fail($sformatf("%0d of clk_en, pre_en and tap_en changed on one edge (%b to %b)", changes,
             last_outputs, outputs));

      // Check burst order
      if (!en_samples[2] && ((!last_outputs[2] && outputs[2]) || (last_outputs[1] && !outputs[1]) ||
                             (!last_outputs[0] && outputs[0])))
        fail($sformatf("burst advanced (%b to %b) with the synchronised en low", last_outputs,
             outputs));

      if (!last_outputs[2] && outputs[2]) begin
        clk_rise_edge = edge_count;
        clk_rise_time = rise_time;
        if (edge_count - div_rise_edge < HOLD_CYCLES)
          fail($sformatf("clk_en rose %0d cycles after div_en, inside the reset hold of %0d",
               edge_count - div_rise_edge, HOLD_CYCLES));
      end
      if (last_outputs[1] && !outputs[1]) begin
        pre_fall_edge = edge_count;
        if (pre_fall_edge <= clk_rise_edge)
          fail("pre_en fell without a clk_en rise on an earlier edge");
      end
      if (!last_outputs[0] && outputs[0]) begin
        tap_rise_edge = edge_count;
        bursts++;
        if (pre_fall_edge <= clk_rise_edge)
          fail("burst order broken: tap_en rose before pre_en fell");
        else if (pre_fall_edge == tap_rise_edge)
          fail("burst order broken: tap_en rose on the edge that pre_en fell");
        if (tap_rise_edge - clk_rise_edge < MIN_TAP_EDGES ||
            rise_time - clk_rise_time < MIN_TAP_EDGES * PERIOD)
          fail($sformatf("tap_en rose %0d cycles (%0.3f ns) after clk_en, limit %0d cycles",
               tap_rise_edge - clk_rise_edge, (rise_time - clk_rise_time) / 1000.0, MIN_TAP_EDGES));
      end

      // Check shutdown order
      if (last_outputs[0] && !outputs[0]) tap_fall_edge = edge_count;
      if (!last_outputs[1] && outputs[1]) begin
        pre_rise_edge = edge_count;
        if (tap_rise_edge > clk_rise_edge && !(tap_fall_edge < pre_rise_edge))
          fail("pre_en rose without a tap_en fall on an earlier edge");
      end
      if (last_outputs[2] && !outputs[2]) begin
        clk_fall_edge = edge_count;
        if (pre_fall_edge > clk_rise_edge && !(pre_rise_edge < clk_fall_edge))
          fail("clk_en fell without a pre_en rise on an earlier edge");
      end

      // Check the six-edge rule
      if (fall_pending) begin
        if (edge_count - fall_edge == 4 && fall_in_run) begin
          awake_checks++;
          if (!clk_en) fail("clk_en low 4 edges after en fell in RUN");
        end
        if (edge_count - fall_edge == 5) begin
          sleep_checks++;
          fall_pending = 0;
          if (outputs !== SLEEP_OUTPUTS)
            fail($sformatf("outputs %b 5 edges after en fell in %s, expected sleep %b", outputs,
                 phase_name(fall_phase), SLEEP_OUTPUTS));
        end
      end
    end

    observed = next_observed(outputs);
    last_outputs = outputs;
  endfunction

  // Name the state from the outputs and their history
  function automatic phase_t next_observed(input logic [3:0] value);
    case (value)
      4'b0000: return RESET;
      4'b1010: return edge_count - div_rise_edge < HOLD_CYCLES ? HOLD : SLEEP;
      4'b1110: begin
        if (observed == HOLD || observed == SLEEP) return CLOCK_ON;
        if (observed == CLOCK_ON || observed == FILL) return FILL;
        if (observed == PRECHARGE_OFF || observed == TAP_OFF) return PRECHARGE_ON;
        return INVALID;
      end
      4'b1100: begin
        if (observed == CLOCK_ON || observed == FILL) return PRECHARGE_OFF;
        if (observed == RUN) return TAP_OFF;
        if (observed == PRECHARGE_OFF || observed == TAP_OFF) return observed;
        return INVALID;
      end
      4'b1101: return RUN;
      default: return INVALID;
    endcase
  endfunction

  // Wait for an observed state, then return just after its first edge
  task automatic wait_for(input phase_t target, input int limit, output bit found);
    found = 0;
    for (int count = 0; count < limit && !found; count++) begin
      @(posedge clk450);
      #30;
      found = observed == target;
    end
  endtask

  task automatic at_phase(input int offset);
    @(posedge clk450);
    #(offset);
  endtask

  task automatic settle_asleep();
    bit found;
    if (en) at_phase(PERIOD / 3);
    en = 1'b0;
    repeat (8) @(posedge clk450);
    wait_for(SLEEP, 4, found);
    if (!found) fail($sformatf("not asleep 8 edges after en fell, state %s", phase_name(observed)));
  endtask

  // Wake from sleep
  task automatic wake(input int offset);
    bit found;
    at_phase(offset);
    en = 1'b1;
    repeat (3) @(posedge clk450);
    #30;
    if (clk_en !== 1'b1) fail($sformatf("clk_en low 3 edges after en rose at %0d ps", offset));
    wait_for(RUN, 16, found);
    if (!found) fail($sformatf("no RUN 19 edges after en rose at %0d ps", offset));
  endtask

  // Shut down from RUN
  task automatic shut_down(input int offset);
    int start;
    at_phase(offset);
    en = 1'b0;
    start = edge_count;
    repeat (8) @(posedge clk450);
    #30;
    if (!(start < tap_fall_edge && tap_fall_edge < pre_rise_edge && pre_rise_edge < clk_fall_edge))
      fail($sformatf("shutdown order broken: en fell at %0d, tap_en fell at %0d, pre_en rose at %0d, clk_en fell at %0d",
           start, tap_fall_edge, pre_rise_edge, clk_fall_edge));
  endtask

  // Reset with en set, then release
  task automatic reset_and_release(input logic level, input int offset);
    at_phase(PERIOD / 2 + 100);
    rst_n = 1'b0;
    repeat (4) @(posedge clk450);
    en = level;
    at_phase(offset);
    rst_n = 1'b1;
  endtask

  // Toggle en just after the edge that enters a state
  task automatic toggle_in(input phase_t target, input int offset);
    bit found;
    int start;
    settle_asleep();
    if (target == SLEEP) begin
      wake(offset);
    end else if (target == TAP_OFF || target == PRECHARGE_ON) begin
      wake(PERIOD / 2);
      at_phase(PERIOD / 2);
      en = 1'b0;
      wait_for(target, 12, found);
      if (!found) begin
        fail($sformatf("shutdown never reached %s", phase_name(target)));
      end else begin
        #(offset - 30);
        en = 1'b1;
        start = edge_count;
        wait_for(RUN, 16, found);
        if (!found) fail($sformatf("no RUN after en rose again in %s", phase_name(target)));
        if (!(clk_fall_edge >= start && clk_fall_edge < tap_rise_edge))
          fail($sformatf("en rose in %s and the burst restarted without reaching sleep",
               phase_name(target)));
      end
    end else begin
      at_phase(PERIOD / 2);
      en = 1'b1;
      wait_for(target, 12, found);
      if (!found) begin
        fail($sformatf("burst never reached %s", phase_name(target)));
      end else begin
        #(offset - 30);
        en = 1'b0;
        repeat (8) @(posedge clk450);
      end
    end
  endtask

  // Drive the stimulus
  int offsets[3];
  phase_t burst_phases[7];

  initial begin
    bit found;
    int length;
    int offset;
    int cycles;
    int changes;

    offsets[0] = 50;
    offsets[1] = PERIOD / 2;
    offsets[2] = PERIOD - 50;
    burst_phases[0] = CLOCK_ON;
    burst_phases[1] = FILL;
    burst_phases[2] = PRECHARGE_OFF;
    burst_phases[3] = RUN;
    burst_phases[4] = TAP_OFF;
    burst_phases[5] = PRECHARGE_ON;
    burst_phases[6] = SLEEP;

    $display("seq_tb: RESET_HOLD_CYCLES %0d, clk450 period %0d ps, seed %0d", HOLD_CYCLES, PERIOD,
             SEED);
    repeat (2) @(posedge clk450);

    // Release reset with en high
    $display("seq_tb: reset release with en high at 3 phases");
    foreach (offsets[index]) begin
      reset_and_release(1'b1, offsets[index]);
      repeat (3) @(posedge clk450);
      #30;
      if (!(div_en === 1'b1 && pre_en === 1'b1))
        fail($sformatf("div_en and pre_en not high 3 edges after rst_n rose at %0d ps",
             offsets[index]));
      for (int count = 0; count < HOLD_CYCLES + 4 && clk_en !== 1'b1; count++) begin
        @(posedge clk450);
        #30;
      end
      if (clk_en !== 1'b1) fail("clk_en never rose after the reset hold");
      else if (clk_rise_edge - div_rise_edge != HOLD_CYCLES)
        fail($sformatf("clk_en rose %0d cycles after div_en, expected %0d",
             clk_rise_edge - div_rise_edge, HOLD_CYCLES));
      wait_for(RUN, 12, found);
      if (!found) fail("no RUN after the reset hold");
      settle_asleep();
    end

    // Toggle en in reset and in the hold
    $display("seq_tb: en toggling in reset and in the reset hold");
    foreach (offsets[index]) begin
      reset_and_release(1'b0, offsets[index]);
      repeat (2) @(posedge clk450);
      at_phase(offsets[index]);
      en = 1'b1;
      at_phase(offsets[index]);
      en = 1'b0;
      repeat (HOLD_CYCLES + 8) @(posedge clk450);
      #30;
      if (clk_en !== 1'b0) fail("an en pulse inside the reset hold started a burst");

      reset_and_release(1'b0, offsets[index]);
      repeat (5) @(posedge clk450);
      at_phase(offsets[index]);
      en = 1'b1;
      for (int count = 0; count < HOLD_CYCLES + 4 && clk_en !== 1'b1; count++) begin
        @(posedge clk450);
        #30;
      end
      if (clk_rise_edge - div_rise_edge != HOLD_CYCLES)
        fail($sformatf("en rose in the hold and clk_en rose %0d cycles after div_en, expected %0d",
             clk_rise_edge - div_rise_edge, HOLD_CYCLES));
      wait_for(RUN, 12, found);
      settle_asleep();

      reset_and_release(1'b1, offsets[index]);
      repeat (HOLD_CYCLES - 2) @(posedge clk450);
      at_phase(offsets[index]);
      en = 1'b0;
      repeat (12) @(posedge clk450);
      #30;
      if (clk_en !== 1'b0) fail("en fell inside the reset hold and a burst started");
    end

    // Wake and shut down at several phases
    $display("seq_tb: bursts from sleep at 5 phases");
    foreach (offsets[index]) begin
      settle_asleep();
      wake(offsets[index]);
      repeat (6) @(posedge clk450);
      shut_down(offsets[index]);
    end
    for (int index = 1; index <= 2; index++) begin
      settle_asleep();
      wake(index * PERIOD / 3);
      repeat (6) @(posedge clk450);
      shut_down(index * PERIOD / 3);
    end

    // Toggle en in every burst state
    $display("seq_tb: en toggling in every burst state at 3 phases");
    foreach (burst_phases[phase_index]) begin
      foreach (offsets[index]) toggle_in(burst_phases[phase_index], offsets[index]);
    end

    // Assert reset in the middle of a burst
    $display("seq_tb: reset asserted in RUN");
    settle_asleep();
    wake(PERIOD / 2);
    at_phase(PERIOD / 2);
    rst_n = 1'b0;
    #100;
    if ({div_en, clk_en, pre_en, tap_en} !== 4'b0000)
      fail("outputs not low 100 ps after rst_n fell in RUN");
    at_phase(PERIOD / 4);
    rst_n = 1'b1;
    repeat (HOLD_CYCLES + 12) @(posedge clk450);
    settle_asleep();

    // Drive random en
    $display("seq_tb: %0d cycles of random en", RANDOM_CYCLES);
    cycles = 0;
    changes = 0;
    while (cycles < RANDOM_CYCLES) begin
      case ($unsigned($random(seed)) % 4)
        0:       length = 0;
        1:       length = 1 + $unsigned($random(seed)) % 3;
        2:       length = 4 + $unsigned($random(seed)) % 8;
        default: length = 12 + $unsigned($random(seed)) % 30;
      endcase
      offset = 50 + $unsigned($random(seed)) % (PERIOD - 100);
      repeat (length) @(posedge clk450);
      at_phase(offset);
      en = ~en;
      changes++;
      cycles += length + 1;
    end
    settle_asleep();
    $display("seq_tb: %0d en changes, %0d bursts reached RUN in all", changes, bursts);

    // Report coverage
    $display("seq_tb: six-edge checks: %0d sleep after 5 edges, %0d awake after 4 edges",
             sleep_checks, awake_checks);
    if (sleep_checks == 0) fail("no sleep check after 5 edges ran");
    if (awake_checks == 0) fail("no awake check after 4 edges ran");
    for (int phase = RESET; phase < INVALID; phase++) begin
      $display("seq_tb: en toggles in %-13s %0d", phase_name(phase_t'(phase)),
               toggles[phase_t'(phase)]);
      if (toggles[phase_t'(phase)] == 0)
        fail($sformatf("no en toggle landed in %s", phase_name(phase_t'(phase))));
    end
    if (toggles[INVALID] != 0) fail("en toggled in an unnamed state");

    $display("failures = %0d", failures);
    $finish(0);
  end

  // Stop a runaway run
  initial begin
    #(200 * 1000 * 1000);
    fail("run did not finish within 200 us");
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
