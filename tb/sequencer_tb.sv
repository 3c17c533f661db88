// Self-checking testbench of the sequencer against a model of the operation table.
`timescale 1ns / 1ps

module sequencer_check #(
  parameter int COLUMNS = 32,
  parameter int D1_TICKS = 5
) (
  input  logic clk,
  output int failures,
  output logic done
);

  // OPERATION TABLE (ns)
  localparam int TICK = 10;
  localparam int SIGNAL_START = 50;
  localparam int RESET_START = SIGNAL_START + 400;
  localparam int READ_START = RESET_START + 500;
  localparam int RESET_PULSE = 100;
  localparam int D1_SLOT = D1_TICKS * TICK;
  localparam int D2_SLOT = 150;
  localparam int COLUMN_SLOT = D1_SLOT + D2_SLOT;
  localparam int ROW = READ_START + D2_SLOT + COLUMNS * COLUMN_SLOT;

  // column marks from the start of the island step
  localparam int D1 = D2_SLOT;
  localparam int D2 = D1 + D1_SLOT;
  localparam int DONE = D2 + D2_SLOT;
  localparam int LENGTH = DONE + 3 * TICK;   // back at pre-discharge levels

  // D2V strobes 14 ticks after D1V of the same column, whatever the D1 slot: the noise
  // estimate takes the time between the two samples from this spacing.
  localparam int STROBE_SPACING = 14 * TICK;

  localparam int PRINT_LIMIT = 12;

  typedef enum int {PRE, SEL, RESET, D1V, D2V, TROW, SHS, SHR, XBAR, BS, BR, BSP, BRN, NRST,
                    PRST, SL, SB, EN, TST} output_t;
  typedef enum int {ANY, NORMAL, TEST} mode_t;
  localparam int OUTPUTS = 19;
  localparam int FIRST_COLUMN_OUTPUT = SHS;

  // DEVICE UNDER TEST
  logic rst_n, test;
  logic pre, trow, sel, reset_pulse, d1v, d2v;
  logic [COLUMNS-1:0] shs, shr, xbar, bs, br, bsp, brn, nrst, prst, sl, sb, en, tst;

  sequencer #(.COLUMNS(COLUMNS), .D1_TICKS(D1_TICKS)) dut (
    .clk(clk),
    .rst_n(rst_n),
    .test(test),
    .PRE(pre),
    .TROW(trow),
    .SEL(sel),
    .RESET(reset_pulse),
    .D1V(d1v),
    .D2V(d2v),
    .SHS(shs),
    .SHR(shr),
    .XBAR(xbar),
    .BS(bs),
    .BR(br),
    .BSP(bsp),
    .BRN(brn),
    .NRST(nrst),
    .PRST(prst),
    .SL(sl),
    .SB(sb),
    .EN(en),
    .TST(tst)
  );

  // REFERENCE MODEL
  // Each table entry is an output, the time it turns on, the time it turns off and the rows
  // it applies to. An output that no entry turns on is off.
  int row_entries = 0;
  output_t row_output [24];
  int row_on [24], row_off [24];
  mode_t row_mode [24];

  int column_entries = 0;
  output_t column_output [32];
  int column_on [32], column_off [32];
  mode_t column_mode [32];

  task automatic row_window(output_t out, int on, int off, mode_t mode);
    row_output[row_entries] = out;
    row_on[row_entries] = on;
    row_off[row_entries] = off;
    row_mode[row_entries] = mode;
    row_entries++;
  endtask

  task automatic column_window(output_t out, int on, int off, mode_t mode);
    column_output[column_entries] = out;
    column_on[column_entries] = on;
    column_off[column_entries] = off;
    column_mode[column_entries] = mode;
    column_entries++;
  endtask

  function automatic logic applies(mode_t mode, logic test_row);
    return mode == ANY || (mode == TEST) == test_row;
  endfunction

  function automatic logic [OUTPUTS-1:0] row_levels(int x, logic test_row);
    logic [OUTPUTS-1:0] levels = '0;
    for (int i = 0; i < row_entries; i++)
      if (applies(row_mode[i], test_row) && x >= row_on[i] && x < row_off[i])
        levels[row_output[i]] = 1'b1;
    return levels;
  endfunction

  function automatic logic [OUTPUTS-1:0] column_levels(int x, logic test_row);
    logic [OUTPUTS-1:0] levels = '0;
    for (int i = 0; i < column_entries; i++)
      if (applies(column_mode[i], test_row) && x >= column_on[i] && x < column_off[i])
        levels[column_output[i]] = 1'b1;
    return levels;
  endfunction

  // The tables are evaluated once for every half tick, to keep the run short.
  localparam int HALF = TICK / 2;
  logic [OUTPUTS-1:0] row_lookup [2 * ROW / HALF];
  logic [OUTPUTS-1:0] column_lookup [2 * LENGTH / HALF];

  function automatic logic [OUTPUTS-1:0] row_at(int x, logic test_row);
    return row_lookup[(test_row ? ROW / HALF : 0) + x / HALF];
  endfunction

  function automatic logic [OUTPUTS-1:0] column_at(int x, logic test_row);
    return column_lookup[(test_row ? LENGTH / HALF : 0) + x / HALF];
  endfunction

  function automatic logic [OUTPUTS-1:0] reset_levels();
    logic [OUTPUTS-1:0] levels = '0;
    levels[BS] = 1'b1;
    levels[BR] = 1'b1;
    levels[NRST] = 1'b1;
    levels[PRST] = 1'b1;
    levels[SL] = 1'b1;
    return levels;
  endfunction

  initial begin
    // ROW TABLE
    // ns from the start of the row, for every column before its island step
    //          output  on                          off                       rows
    row_window(PRE,    0,                          SIGNAL_START,             ANY);
    row_window(TROW,   0,                          ROW,                      TEST);
    row_window(SEL,    SIGNAL_START,               READ_START,               ANY);
    row_window(RESET,  RESET_START,                RESET_START + RESET_PULSE, ANY);
    row_window(SHS,    SIGNAL_START,               RESET_START - TICK,       ANY);
    row_window(SHR,    SIGNAL_START,               RESET_START - TICK,       ANY);
    row_window(SHR,    RESET_START + RESET_PULSE,  READ_START - TICK,        ANY);
    row_window(BS,     0,                          RESET_START - 2 * TICK,   NORMAL);
    row_window(BS,     0,                          READ_START - 2 * TICK,    TEST);
    row_window(BR,     0,                          READ_START - 2 * TICK,    ANY);
    row_window(XBAR,   SIGNAL_START,               ROW,                      TEST);
    row_window(NRST,   0,                          ROW,                      ANY);
    row_window(PRST,   0,                          ROW,                      ANY);
    row_window(SL,     0,                          ROW,                      ANY);

    // COLUMN TABLE
    // ns from the start of the column's island step, which runs in the previous column's
    // D2 slot (column 0 has a D2-long slot of its own at the start of the read)
    //             output  on           off          rows
    column_window(NRST,   D2 + 20,     D2 + 40,     ANY);
    column_window(NRST,   DONE + 20,   LENGTH,      ANY);
    column_window(PRST,   D2 + 20,     D2 + 40,     ANY);
    column_window(PRST,   DONE + 20,   LENGTH,      ANY);
    column_window(BSP,    10,          DONE + 10,   ANY);
    column_window(BRN,    10,          DONE + 10,   ANY);
    column_window(XBAR,   20,          DONE + 10,   NORMAL);
    column_window(XBAR,   0,           DONE + 10,   TEST);
    column_window(SL,     0,           30,          ANY);
    column_window(SL,     D2 + 10,     D2 + 50,     ANY);
    column_window(SL,     DONE + 10,   LENGTH,      ANY);
    column_window(SB,     50,          D2 + 5,      ANY);
    column_window(SB,     D2 + 60,     DONE - 5,    ANY);
    column_window(EN,     D1,          D2 + 5,      ANY);
    column_window(EN,     D2 + 70,     DONE - 5,    ANY);
    column_window(TST,    60,          DONE,        TEST);
    column_window(BS,     DONE + 20,   LENGTH,      ANY);
    column_window(BR,     DONE + 20,   LENGTH,      ANY);
    column_window(D1V,    D2 - 10,     D2,          ANY);
    column_window(D2V,    DONE - 20,   DONE - 10,   ANY);

    for (int half = 0; half < ROW / HALF; half++)
      for (int mode = 0; mode < 2; mode++)
        row_lookup[mode * ROW / HALF + half] = row_levels(half * HALF + 2, mode);
    for (int half = 0; half < LENGTH / HALF; half++)
      for (int mode = 0; mode < 2; mode++)
        column_lookup[mode * LENGTH / HALF + half] = column_levels(half * HALF + 2, mode);
  end

  // RUN PLAN
  // The mode of each row is the level of test at the row's first clock edge. Rows 0 to 2
  // follow the first reset, row 2 is cut by a reset in a read, and rows 3 to 7 follow it.
  localparam int ROWS = 8;
  logic row_test [ROWS];
  int segment_row;                   // plan row of the current segment's first row
  time segment_start;                // first clock edge after the release of reset
  logic holding_reset;
  logic checking;

  initial begin
    row_test[0] = 1'b0;
    row_test[1] = 1'b1;
    row_test[2] = 1'b0;
    row_test[3] = 1'b0;
    row_test[4] = 1'b0;
    row_test[5] = 1'b1;
    row_test[6] = 1'b0;
    row_test[7] = 1'b0;
  end

  // Columns past the end of a short bus fall on its last column.
  function automatic int bus_column(int column);
    return column < COLUMNS ? column : COLUMNS - 1;
  endfunction

  function automatic int slot(int column);
    return READ_START + bus_column(column) * COLUMN_SLOT;
  endfunction

  task automatic wait_for(time offset);
    #(segment_start + offset - $time);
  endtask

  task automatic release_reset(int first_row);
    rst_n = 1'b1;
    @(posedge clk);
    segment_start = $time;
    segment_row = first_row;
    holding_reset = 1'b0;
  endtask

  // STIMULUS
  // Requests and resets change away from the clock edges and the sample points.
  initial begin
    done = 1'b0;
    checking = 1'b0;
    holding_reset = 1'b1;
    rst_n = 1'b0;
    test = 1'b0;
    #1 checking = 1'b1;

    // first reset, released mid-cycle
    #32 release_reset(0);

    // row 0 normal, test requested in column 9's D1 slot
    wait_for(slot(9) + D1 + 23);
    test = 1'b1;

    // row 1 in test mode, request withdrawn in column 20's D2 slot
    wait_for(ROW + slot(20) + D2 + 64);
    test = 1'b0;

    // row 2 normal, a 100 ns request inside it is ignored
    wait_for(2 * ROW + slot(3) + 43);
    test = 1'b1;
    #100 test = 1'b0;

    // reset asserted in column 5's D2 slot while its EN is high
    wait_for(2 * ROW + slot(5) + D2 + 83);
    if (en[bus_column(5)] !== 1'b1)
      $fatal(1, "%0d columns: the reset missed the D2 slot", COLUMNS);
    rst_n = 1'b0;
    holding_reset = 1'b1;
    #48 release_reset(3);

    // rows 3 and 4 normal, the request misses row 4's first edge by 1 ns
    wait_for(ROW + 1);
    test = 1'b1;

    // row 5 in test mode, withdrawn 1 ns before row 6 starts
    wait_for(3 * ROW - 1);
    test = 1'b0;

    // rows 6 and the pre-discharge of row 7 normal
    wait_for(4 * ROW + SIGNAL_START);
    checking = 1'b0;
    #1 done = 1'b1;
  end

  // COMPARISON
  int mismatches = 0;
  int relation_failures = 0;
  int printed = 0;
  int normal_samples = 0, test_samples = 0;
  string place;                      // row and time of the sample, for the failure lines

  function automatic logic observed(output_t out, int column);
    case (out)
      PRE: return pre;
      SEL: return sel;
      RESET: return reset_pulse;
      D1V: return d1v;
      D2V: return d2v;
      TROW: return trow;
      SHS: return shs[column];
      SHR: return shr[column];
      XBAR: return xbar[column];
      BS: return bs[column];
      BR: return br[column];
      BSP: return bsp[column];
      BRN: return brn[column];
      NRST: return nrst[column];
      PRST: return prst[column];
      SL: return sl[column];
      SB: return sb[column];
      EN: return en[column];
      TST: return tst[column];
    endcase
  endfunction

  // in the order of output_t, last first
  function automatic logic [OUTPUTS-1:FIRST_COLUMN_OUTPUT] column_outputs(int k);
    return {tst[k], en[k], sb[k], sl[k], prst[k], nrst[k], brn[k], bsp[k], br[k], bs[k], xbar[k],
            shr[k], shs[k]};
  endfunction

  task automatic report(string what);
    if (printed < PRINT_LIMIT)
      $display("  %0d columns, D1 %0d ns, at %0d ns: %s", COLUMNS, D1_SLOT, $time, what);
    else if (printed == PRINT_LIMIT)
      $display("  %0d columns, D1 %0d ns: further failures not printed", COLUMNS, D1_SLOT);
    printed++;
  endtask

  // Every column bit of an output counts on its own.
  task automatic compare(output_t out, int column, logic expected);
    logic got;
    got = observed(out, column);
    if (got !== expected) begin
      mismatches++;
      if (out < FIRST_COLUMN_OUTPUT)
        report($sformatf("%s %s expected %b got %b", place, out.name(), expected, got));
      else
        report($sformatf("%s %s[%0d] expected %b got %b", place, out.name(), column, expected,
                         got));
    end
  endtask

  task automatic check_sample;
    time since;
    int row, x, start;
    logic test_row, test_before, wrapped;
    logic [OUTPUTS-1:0] row_now, pre_discharge, strobes;
    logic [OUTPUTS-1:0] levels [COLUMNS];

    if (holding_reset) begin
      place = "in reset,";
      row_now = reset_levels();
      for (int k = 0; k < COLUMNS; k++)
        levels[k] = row_now;
      strobes = row_now;
    end else begin
      since = $time - segment_start;
      row = since / ROW;
      x = since % ROW;
      test_row = row_test[segment_row + row];
      test_before = row > 0 ? row_test[segment_row + row - 1] : 1'b0;
      wrapped = row > 0;             // no read before the first row after reset
      place = $sformatf("row %0d +%0d ns,", segment_row + row, x);
      if (test_row)
        test_samples++;
      else
        normal_samples++;

      row_now = row_at(x, test_row);
      pre_discharge = row_at(0, test_row);
      strobes = '0;
      for (int k = 0; k < COLUMNS; k++) begin
        start = slot(k);
        if (x >= start && x < start + LENGTH)
          levels[k] = column_at(x - start, test_row);
        else if (wrapped && x + ROW < start + LENGTH)
          levels[k] = column_at(x + ROW - start, test_before);
        else if (x >= start + LENGTH)
          levels[k] = pre_discharge;
        else
          levels[k] = row_now;
        levels[k][SHS] = row_now[SHS];
        levels[k][SHR] = row_now[SHR];
        strobes |= levels[k];
      end
    end

    row_now[D1V] = strobes[D1V];
    row_now[D2V] = strobes[D2V];
    for (int out = 0; out < FIRST_COLUMN_OUTPUT; out++)
      compare(output_t'(out), 0, row_now[out]);
    for (int k = 0; k < COLUMNS; k++)
      if (column_outputs(k) !== levels[k][OUTPUTS-1:FIRST_COLUMN_OUTPUT])
        for (int out = FIRST_COLUMN_OUTPUT; out < OUTPUTS; out++)
          compare(output_t'(out), k, levels[k][out]);
  endtask

  // TIMING RELATIONS
  // Checked on the outputs alone, without the model.
  task automatic timing_failure(string what);
    relation_failures++;
    report(what);
  endtask

  task automatic check_relations;
    if (pre && sel)
      timing_failure("PRE and SEL both on");
    if ($countones(en) > 1)
      timing_failure($sformatf("EN on in more than one column (%b)", en));
    for (int k = 0; k < COLUMNS; k++) begin
      if (sl[k] && sb[k])
        timing_failure($sformatf("SL[%0d] and SB[%0d] both on", k, k));
      if (bs[k] && bsp[k])
        timing_failure($sformatf("BS[%0d] and BSP[%0d] both on", k, k));
      if (br[k] && brn[k])
        timing_failure($sformatf("BR[%0d] and BRN[%0d] both on", k, k));
      if (en[k] && !(sb[k] && xbar[k] && bsp[k] && brn[k] && !sl[k] && !nrst[k] && !prst[k]))
        timing_failure($sformatf("column %0d EN on with its loop open or an island reset", k));
    end
  endtask

  always @(clk) begin
    #2;
    if (checking) begin
      check_sample();
      if (!holding_reset)
        check_relations();
    end
  end

  time shs_fell [COLUMNS];
  time bs_fell [COLUMNS], br_fell [COLUMNS], en_rose [COLUMNS], en_fell [COLUMNS];
  logic test_at_d1 [COLUMNS];
  logic read_open [COLUMNS];         // from the release of the islands to the D2V strobe

  for (genvar k = 0; k < COLUMNS; k++) begin : g_edges
    initial begin
      en_fell[k] = 0;
      en_rose[k] = 0;
    end

    // A reset ends every read. A read opens when NRST releases the islands in the island
    // step, and the D2 slot's reset pulse leaves it open.
    initial read_open[k] = 1'b0;
    always @(negedge rst_n) read_open[k] = 1'b0;
    always @(negedge nrst[k]) if (rst_n) read_open[k] = 1'b1;

    always @(negedge shs[k]) shs_fell[k] = $time;
    always @(negedge bs[k]) bs_fell[k] = $time;
    always @(negedge br[k]) br_fell[k] = $time;
    always @(negedge en[k]) en_fell[k] = $time;
    always @(posedge en[k]) en_rose[k] = $time;

    // BS opens a tick before SHS, except in test rows, where XBAR is on through sampling
    // and BS opens with BR
    always @(negedge shs[k]) if (checking && rst_n) begin
      #1;
      if (xbar[k] && !bs[k])
        timing_failure($sformatf("test row, BS[%0d] off before SHS[%0d]", k, k));
      if (!xbar[k] && (bs[k] || $time - 1 - bs_fell[k] != TICK))
        timing_failure($sformatf("BS[%0d] did not open one tick before SHS[%0d]", k, k));
    end

    // SHR falls with SHS at the end of the signal phase, while BR still holds SN; its fall in
    // the reset phase ends the reset sample, a tick after BR opened
    always @(negedge shr[k]) if (checking && rst_n) begin
      #1;
      if ($time - 1 == shs_fell[k]) begin
        if (!br[k])
          timing_failure($sformatf("SHR[%0d] fell with SHS[%0d] after BR[%0d] opened", k, k, k));
      end else if (br[k] || $time - 1 - br_fell[k] != TICK)
        timing_failure($sformatf("BR[%0d] did not open one tick before SHR[%0d]", k, k));
    end

    // inputs shorted in test rows
    always @(negedge bs[k] or negedge br[k]) if (checking && rst_n) begin
      #1;
      if (xbar[k] && (bs[k] || br[k] || bs_fell[k] != br_fell[k]))
        timing_failure($sformatf("test row, BS[%0d] and BR[%0d] open apart", k, k));
    end

    // The next column's EN may rise half a tick after this one has fallen, never sooner.
    always @(posedge en[k]) if (checking && rst_n) begin
      #1;
      for (int j = 0; j < COLUMNS; j++)
        if (j != k && (en[j] || (en_fell[j] != 0 && en_rose[k] - en_fell[j] < TICK / 2)))
          timing_failure($sformatf("EN[%0d] rose while EN[%0d] was on or within half a tick",
                                   k, j));
    end

    // A test request never changes TST while the column drives the bus.
    always @(tst[k]) if (checking && rst_n) begin
      #1;
      if (en[k])
        timing_failure($sformatf("TST[%0d] changed while EN[%0d] on", k, k));
    end
  end

  // TROW changes only on a row start, on the edge on which PRE rises, with no EN or strobe
  // on and no column inside its read.
  time pre_rose = 0;
  always @(posedge pre) pre_rose = $time;

  always @(trow) if (checking && rst_n) begin
    #1;
    if (!pre || $time - 1 != pre_rose)
      timing_failure("TROW changed away from a row start");
    if (en !== '0 || d1v || d2v)
      timing_failure($sformatf("TROW changed with EN %b, D1V %b, D2V %b", en, d1v, d2v));
    for (int k = 0; k < COLUMNS; k++)
      if (read_open[k])
        timing_failure($sformatf("TROW changed inside column %0d's read", k));
  end

  // D1V strobes a D1 slot after EN rose and D2V after at least 50 ns of settling, and EN
  // stays on for at least half a tick after either strobe. D2V comes STROBE_SPACING after
  // D1V of the same column.
  time d1v_rose = 0, d2v_rose = 0;
  int d1v_column = -1;
  always @(posedge d1v) d1v_rose = $time;
  always @(posedge d2v) d2v_rose = $time;
  always @(negedge rst_n) d1v_column = -1;

  function automatic int driving_column();
    for (int k = 0; k < COLUMNS; k++)
      if (en[k])
        return k;
    return -1;
  endfunction

  always @(negedge d1v) if (checking && rst_n) begin : d1_strobe
    int k;
    #1;
    k = driving_column();
    if (k < 0)
      timing_failure("D1V fell with no EN on");
    else begin
      if ($time - 1 - en_rose[k] != D1_SLOT)
        timing_failure($sformatf("D1V fell %0d ns after EN[%0d] rose", $time - 1 - en_rose[k],
                                 k));
      test_at_d1[k] = tst[k];
      d1v_column = k;
      #(HALF - 2);
      if (!en[k])
        timing_failure($sformatf("EN[%0d] fell less than half a tick after D1V", k));
    end
  end

  always @(negedge d2v) if (checking && rst_n) begin : d2_strobe
    int k;
    #1;
    k = driving_column();
    if (k < 0)
      timing_failure("D2V fell with no EN on");
    else begin
      if ($time - 1 - en_rose[k] < 50)
        timing_failure($sformatf("D2V fell %0d ns after EN[%0d] rose", $time - 1 - en_rose[k],
                                 k));
      if (tst[k] !== test_at_d1[k])
        timing_failure($sformatf("TST[%0d] differs at D1V and D2V", k));
      if (d1v_column != k)
        timing_failure($sformatf("D2V of column %0d follows no D1V of its own", k));
      else if (d2v_rose - d1v_rose != STROBE_SPACING)
        timing_failure($sformatf("D2V of column %0d came %0d ns after its D1V, not %0d ns", k,
                                 d2v_rose - d1v_rose, STROBE_SPACING));
      d1v_column = -1;
      read_open[k] = 1'b0;
      #(HALF - 2);
      if (!en[k])
        timing_failure($sformatf("EN[%0d] fell less than half a tick after D2V", k));
    end
  end

  // SUMMARY
  // Both modes must have been checked over at least one whole row.
  always @(posedge done) begin
    if (normal_samples < 2 * ROW / TICK || test_samples < 2 * ROW / TICK)
      $fatal(1, "%0d columns, D1 %0d ns: only %0d normal and %0d test half cycles checked",
             COLUMNS, D1_SLOT, normal_samples, test_samples);
    failures = mismatches + relation_failures;
    $display("%0d columns, D1 %0d ns: %0d normal and %0d test half cycles, %0d mismatched outputs, %0d timing failures",
             COLUMNS, D1_SLOT, normal_samples, test_samples, mismatches, relation_failures);
  end

endmodule

module sequencer_tb;

  logic clk = 1'b0;
  always #5 clk = ~clk;

  int failures_bus, failures_pair, failures_settle;
  logic done_bus, done_pair, done_settle;

  // a whole bus, the channel benches' two columns, and the settle bench's 150 ns D1 slot
  sequencer_check #(.COLUMNS(32), .D1_TICKS(5)) bus (.clk(clk), .failures(failures_bus),
                                                     .done(done_bus));
  sequencer_check #(.COLUMNS(2), .D1_TICKS(5)) pair (.clk(clk), .failures(failures_pair),
                                                    .done(done_pair));
  sequencer_check #(.COLUMNS(2), .D1_TICKS(15)) settle (.clk(clk), .failures(failures_settle),
                                                        .done(done_settle));

  initial begin
    wait (done_bus === 1'b1 && done_pair === 1'b1 && done_settle === 1'b1);
    #1 $display("failures = %0d", failures_bus + failures_pair + failures_settle);
    $finish;
  end

  initial begin
    #200_000;
    $fatal(1, "sequencer_tb did not finish");
  end

endmodule
