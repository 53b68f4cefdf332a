// Burst sequencer

module seq #(
  parameter int RESET_HOLD_CYCLES = 4096
) (
  input  logic clk450,
  input  logic rst_n,
  input  logic en,
  output logic div_en,
  output logic clk_en,
  output logic pre_en,
  output logic tap_en
);

  localparam int FILL_CYCLES = 1;
  localparam int HOLD_WIDTH = RESET_HOLD_CYCLES > 1 ? $clog2(RESET_HOLD_CYCLES) : 1;

  typedef enum logic [3:0] {
    RESET,
    HOLD,
    SLEEP,
    CLOCK_ON,
    FILL,
    PRECHARGE_OFF,
    RUN,
    TAP_OFF,
    PRECHARGE_ON
  } state_t;

  logic [1:0] reset_sync;
  logic       rst_sync_n;
  logic [1:0] en_sync;
  logic       en_on;

  state_t state;
  state_t state_next;

  logic [HOLD_WIDTH-1:0] hold_count;
  logic [1:0]            fill_count;
  logic                  hold_done;
  logic                  fill_done;
  logic [3:0]            enables_next;

  // Synchronise reset release
  always_ff @(posedge clk450 or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_sync_n = reset_sync[1];

  // Synchronise enable
  always_ff @(posedge clk450 or negedge rst_sync_n) begin
    if (!rst_sync_n) en_sync <= '0;
    else             en_sync <= {en_sync[0], en};
  end

  assign en_on = en_sync[1];

  // Count precharge settling and fill
  assign hold_done = hold_count == HOLD_WIDTH'(RESET_HOLD_CYCLES - 1);
  assign fill_done = fill_count == 2'(FILL_CYCLES - 1);

  always_ff @(posedge clk450 or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      hold_count <= '0;
      fill_count <= '0;
    end else begin
      if (state == HOLD && !hold_done) hold_count <= hold_count + 1'b1;
      if (state == FILL) fill_count <= fill_count + 1'b1;
      else               fill_count <= '0;
    end
  end

  // Select next state
  always_comb begin
    state_next = state;
    case (state)
      RESET:         state_next = HOLD;
      HOLD:          if (hold_done && en_on) state_next = CLOCK_ON;
                     else if (hold_done) state_next = SLEEP;
      SLEEP:         if (en_on) state_next = CLOCK_ON;
      CLOCK_ON:      if (en_on) state_next = FILL;
                     else state_next = SLEEP;
      FILL:          if (!en_on) state_next = SLEEP;
                     else if (fill_done) state_next = PRECHARGE_OFF;
      PRECHARGE_OFF: if (en_on) state_next = RUN;
                     else state_next = PRECHARGE_ON;
      RUN:           if (!en_on) state_next = TAP_OFF;
      TAP_OFF:       state_next = PRECHARGE_ON;
      PRECHARGE_ON:  state_next = SLEEP;
      default:       state_next = RESET;
    endcase
  end

  // Decode enables of the next state
  always_comb begin
    case (state_next)
      HOLD, SLEEP:              enables_next = 4'b1010;
      CLOCK_ON, FILL,
      PRECHARGE_ON:             enables_next = 4'b1110;
      PRECHARGE_OFF, TAP_OFF:   enables_next = 4'b1100;
      RUN:                      enables_next = 4'b1101;
      default:                  enables_next = 4'b0000;
    endcase
  end

  // Register state and enables
  // The enables are decoded from the next state, so they leave flip-flops in step with the
  // state and never glitch.
  always_ff @(posedge clk450 or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state <= RESET;
      {div_en, clk_en, pre_en, tap_en} <= '0;
    end else begin
      state <= state_next;
      {div_en, clk_en, pre_en, tap_en} <= enables_next;
    end
  end

endmodule
