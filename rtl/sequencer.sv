// Row and column phase generator for the column readout channels on one bus.
`timescale 1ns / 1ps

module sequencer #(
  parameter int COLUMNS = 32,
  parameter int PRE_TICKS = 5,
  parameter int SIGNAL_TICKS = 40,
  parameter int RESET_TICKS = 50,
  parameter int RESET_PULSE_TICKS = 10,
  parameter int D1_TICKS = 5,
  parameter int D2_TICKS = 15        // also the island step slot
) (
  input  logic clk,
  input  logic rst_n,
  input  logic test,

  output logic PRE,
  output logic TROW,                 // high through every test row
  output logic SEL,
  output logic RESET,
  output logic D1V,
  output logic D2V,

  output logic [COLUMNS-1:0] SHS,
  output logic [COLUMNS-1:0] SHR,
  output logic [COLUMNS-1:0] XBAR,
  output logic [COLUMNS-1:0] BS,
  output logic [COLUMNS-1:0] BR,
  output logic [COLUMNS-1:0] BSP,
  output logic [COLUMNS-1:0] BRN,
  output logic [COLUMNS-1:0] NRST,
  output logic [COLUMNS-1:0] PRST,
  output logic [COLUMNS-1:0] SL,
  output logic [COLUMNS-1:0] SB,
  output logic [COLUMNS-1:0] EN,
  output logic [COLUMNS-1:0] TST
);

  // ROW TIMING
  localparam int SIGNAL_START = PRE_TICKS;
  localparam int RESET_START = SIGNAL_START + SIGNAL_TICKS;
  localparam int READ_START = RESET_START + RESET_TICKS;
  localparam int COLUMN_TICKS = D1_TICKS + D2_TICKS;
  localparam int ROW_TICKS = READ_START + D2_TICKS + COLUMNS * COLUMN_TICKS;
  localparam int WIDTH = $clog2(ROW_TICKS);

  // COLUMN TIMING
  // Local tick 0 starts the island step, which runs in the previous
  // column's D2 slot (for column 0, in the D2_TICKS slot that opens the read).
  localparam int D1_START = D2_TICKS;
  localparam int D2_START = D1_START + D1_TICKS;
  localparam int DONE = D2_START + D2_TICKS;
  localparam int IDLE = DONE + 3;

  // island step
  localparam int STEP_BOTTOM = 1;
  localparam int STEP_XBAR = 2;
  localparam int STEP_SL_OFF = 3;
  localparam int STEP_SB_ON = 5;
  localparam int STEP_TST_ON = 6;

  // D2 slot, relative to D2_START
  localparam int D2_SL_ON = 1;
  localparam int D2_RST_ON = 2;
  localparam int D2_RST_OFF = 4;
  localparam int D2_SL_OFF = 5;
  localparam int D2_SB_ON = 6;
  localparam int D2_EN_ON = 7;
  // D2V strobes in tick DONE - 2 and EN opens a tick before DONE, so with its half-tick hold
  // this EN has fallen half a tick before the next column's EN rises. D2 settles for 70 ns.

  logic [WIDTH-1:0] row_tick;
  logic started;                     // first readout reached since reset
  logic test_row;                    // test mode held for the row
  logic test_mode;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      row_tick <= '0;
      started <= 1'b0;
      test_row <= 1'b0;
    end else begin
      row_tick <= (row_tick == WIDTH'(ROW_TICKS - 1)) ? '0 : row_tick + 1'b1;
      if (row_tick == WIDTH'(READ_START))
        started <= 1'b1;
      if (row_tick == '0)
        test_row <= test;
    end
  end

  // Test is sampled once a row so that a change never splits a read.
  assign test_mode = (row_tick == '0) ? test : test_row;

  // ROW PHASES
  logic in_pre, in_signal, in_reset, in_read;
  logic [WIDTH-1:0] signal_tick, reset_tick;

  assign in_pre = row_tick < WIDTH'(SIGNAL_START);
  assign in_signal = !in_pre && row_tick < WIDTH'(RESET_START);
  assign in_reset = !in_pre && !in_signal && row_tick < WIDTH'(READ_START);
  assign in_read = row_tick >= WIDTH'(READ_START);
  assign signal_tick = row_tick - WIDTH'(SIGNAL_START);
  assign reset_tick = row_tick - WIDTH'(RESET_START);

  logic pre_next, sel_next, reset_next, shs_next, shr_next;
  logic d1v_next, d2v_next;

  assign pre_next = in_pre;
  assign sel_next = in_signal || in_reset;
  assign reset_next = in_reset && reset_tick < WIDTH'(RESET_PULSE_TICKS);
  assign shs_next = in_signal && signal_tick < WIDTH'(SIGNAL_TICKS - 1);
  // SHR also follows SHS through the signal phase, so that TR stands at this row's signal
  // level, not at the previous read's crossbar level, when BS opens: the 0.5 fF of TR's
  // wiring against SP's carries TR's level into the charge that SP holds, and a floating TR
  // made each read depend on the row before it (0.36 mV at fast_hot between a dark read after
  // a bright one and after a dark one).
  assign shr_next = shs_next || (in_reset && reset_tick >= WIDTH'(RESET_PULSE_TICKS)
                                 && reset_tick < WIDTH'(RESET_TICKS - 1));

  // TEST ROW
  // TROW takes the row's test mode on the row's first edge, with PRE, and holds it through
  // the row, so it changes only at a row start. On that edge every column but the last holds
  // its islands in reset (NRST and PRST on from DONE + 2 of its read to its next island step),
  // where the test plates sit at VCM in either state. The last column's read wraps into the
  // row start (ROW_TICKS - its OFFSET = DONE), so the edge falls in its tick DONE: a tick
  // after its D2V strobe (tick DONE - 2) ended, half a tick after its EN and SB opened, with
  // its TST falling on the same edge, and a tick before its release (BSP and BRN open and SL
  // closes at DONE + 1, NRST and PRST reset the islands for the next read at DONE + 2). What
  // TROW moves onto its floating islands is never strobed and is reset before the next read.
  logic trow_next;
  assign trow_next = test_mode;

  // Bottom plates open two ticks before the phase ends, one tick before
  // the top-plate switch.
  logic bs_row, br_row;

  assign bs_row = in_pre
                  || (in_signal && (test_mode || signal_tick < WIDTH'(SIGNAL_TICKS - 2)))
                  || (in_reset && test_mode && reset_tick < WIDTH'(RESET_TICKS - 2));
  assign br_row = in_pre || in_signal
                  || (in_reset && reset_tick < WIDTH'(RESET_TICKS - 2));

  // COLUMN STATES
  logic [COLUMNS-1:0] xbar_next, bs_next, br_next, bottom_next, island_reset_next;
  logic [COLUMNS-1:0] sl_next, sb_next, en_next, tst_next;
  logic [COLUMNS-1:0] d1v_column, d2v_column;
  logic [COLUMNS-1:0] en_reg, sb_reg, en_hold, sb_hold;

  for (genvar k = 0; k < COLUMNS; k++) begin : g_column
    localparam int OFFSET = READ_START + k * COLUMN_TICKS;

    logic waiting;
    logic active;
    logic [WIDTH-1:0] tick;

    // The last column's release wraps into the next row's pre-discharge.
    assign waiting = row_tick < WIDTH'(OFFSET);
    assign tick = waiting ? row_tick + WIDTH'(ROW_TICKS - OFFSET) : row_tick - WIDTH'(OFFSET);
    assign active = tick < WIDTH'(IDLE) && (started || !waiting);

    always_comb begin
      if (active) begin
        island_reset_next[k] = (tick >= WIDTH'(D2_START + D2_RST_ON) && tick < WIDTH'(D2_START + D2_RST_OFF))
                               || tick >= WIDTH'(DONE + 2);
        bottom_next[k] = tick >= WIDTH'(STEP_BOTTOM) && tick < WIDTH'(DONE + 1);
        xbar_next[k] = (test_mode || tick >= WIDTH'(STEP_XBAR)) && tick < WIDTH'(DONE + 1);
        sl_next[k] = tick < WIDTH'(STEP_SL_OFF)
                     || (tick >= WIDTH'(D2_START + D2_SL_ON) && tick < WIDTH'(D2_START + D2_SL_OFF))
                     || tick >= WIDTH'(DONE + 1);
        sb_next[k] = (tick >= WIDTH'(STEP_SB_ON) && tick < WIDTH'(D2_START))
                     || (tick >= WIDTH'(D2_START + D2_SB_ON) && tick < WIDTH'(DONE - 1));
        en_next[k] = (tick >= WIDTH'(D1_START) && tick < WIDTH'(D2_START))
                     || (tick >= WIDTH'(D2_START + D2_EN_ON) && tick < WIDTH'(DONE - 1));
        tst_next[k] = test_mode && tick >= WIDTH'(STEP_TST_ON) && tick < WIDTH'(DONE);
        bs_next[k] = tick >= WIDTH'(DONE + 2);
        br_next[k] = tick >= WIDTH'(DONE + 2);
      end else begin
        island_reset_next[k] = 1'b1;
        bottom_next[k] = 1'b0;
        xbar_next[k] = test_mode && (in_signal || in_reset || (in_read && waiting));
        sl_next[k] = 1'b1;
        sb_next[k] = 1'b0;
        en_next[k] = 1'b0;
        tst_next[k] = 1'b0;
        bs_next[k] = in_read ? !waiting : bs_row;
        br_next[k] = in_read ? !waiting : br_row;
      end
    end

    assign d1v_column[k] = active && tick == WIDTH'(D2_START - 1);
    assign d2v_column[k] = active && tick == WIDTH'(DONE - 2);
  end

  assign d1v_next = |d1v_column;
  assign d2v_next = |d2v_column;

  // OUTPUT REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      PRE <= 1'b0;
      TROW <= 1'b0;
      SEL <= 1'b0;
      RESET <= 1'b0;
      D1V <= 1'b0;
      D2V <= 1'b0;
      SHS <= '0;
      SHR <= '0;
      XBAR <= '0;
      BS <= '1;
      BR <= '1;
      BSP <= '0;
      BRN <= '0;
      NRST <= '1;
      PRST <= '1;
      SL <= '1;
      sb_reg <= '0;
      en_reg <= '0;
      TST <= '0;
    end else begin
      PRE <= pre_next;
      TROW <= trow_next;
      SEL <= sel_next;
      RESET <= reset_next;
      D1V <= d1v_next;
      D2V <= d2v_next;
      SHS <= {COLUMNS{shs_next}};
      SHR <= {COLUMNS{shr_next}};
      XBAR <= xbar_next;
      BS <= bs_next;
      BR <= br_next;
      BSP <= bottom_next;
      BRN <= bottom_next;
      NRST <= island_reset_next;
      PRST <= island_reset_next;
      SL <= sl_next;
      sb_reg <= sb_next;
      en_reg <= en_next;
      TST <= tst_next;
    end
  end

  // ENABLE HOLD
  // EN and SB open half a tick after their registers, on the falling clock edge, so that
  // D1V and D2V strobe the bus while the loop is still closed. The next column's EN rises
  // half a tick after that.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_hold <= '0;
      sb_hold <= '0;
    end else begin
      en_hold <= en_reg;
      sb_hold <= sb_reg;
    end
  end

  assign EN = en_reg | en_hold;
  assign SB = sb_reg | sb_hold;

endmodule
