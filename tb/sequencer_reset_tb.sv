// Reset testbench of the sequencer, which counts unknown outputs.
`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam int COLUMNS = 32;
  localparam int TICK = 10;
  localparam int READ_START = 950;   // ns from the start of the row
  localparam int D1 = 150;           // ns from the start of a column's island step
  localparam int D2 = 200;
  localparam int COLUMN_SLOT = 200;
  localparam int ROW = READ_START + 150 + COLUMNS * COLUMN_SLOT;
  localparam int PRINT_LIMIT = 12;

  // DEVICE UNDER TEST
  logic clk = 1'b0;
  logic rst_n, test;
  logic pre, trow, sel, reset_pulse, d1v, d2v;
  logic [COLUMNS-1:0] shs, shr, xbar, bs, br, bsp, brn, nrst, prst, sl, sb, en, tst;

  always #5 clk = ~clk;

  sequencer #(.COLUMNS(COLUMNS)) dut (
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

  // UNKNOWN OUTPUTS
  // Every output bit that is X or Z at a sample counts once.
  int unknowns = 0;
  int samples = 0;
  int printed = 0;
  logic checking = 1'b0;

  task automatic count(string name, logic [COLUMNS-1:0] value, int width, string when);
    for (int k = 0; k < width; k++)
      if (value[k] !== 1'b0 && value[k] !== 1'b1) begin
        unknowns++;
        if (printed < PRINT_LIMIT)
          $display("  at %0d ns%s: %s[%0d] is %b", $time, when, name, k, value[k]);
        else if (printed == PRINT_LIMIT)
          $display("  further unknown outputs not printed");
        printed++;
      end
  endtask

  task automatic check_outputs(string when);
    samples++;
    if (!$isunknown({pre, trow, sel, reset_pulse, d1v, d2v, shs, shr, xbar, bs, br, bsp, brn,
                     nrst, prst, sl, sb, en, tst}))
      return;
    count("PRE", pre, 1, when);
    count("TROW", trow, 1, when);
    count("SEL", sel, 1, when);
    count("RESET", reset_pulse, 1, when);
    count("D1V", d1v, 1, when);
    count("D2V", d2v, 1, when);
    count("SHS", shs, COLUMNS, when);
    count("SHR", shr, COLUMNS, when);
    count("XBAR", xbar, COLUMNS, when);
    count("BS", bs, COLUMNS, when);
    count("BR", br, COLUMNS, when);
    count("BSP", bsp, COLUMNS, when);
    count("BRN", brn, COLUMNS, when);
    count("NRST", nrst, COLUMNS, when);
    count("PRST", prst, COLUMNS, when);
    count("SL", sl, COLUMNS, when);
    count("SB", sb, COLUMNS, when);
    count("EN", en, COLUMNS, when);
    count("TST", tst, COLUMNS, when);
  endtask

  always @(clk) begin
    #2;
    if (checking)
      check_outputs("");
  end

  // STIMULUS
  // Resets are asserted and released between clock edges. Each reset in a read must land
  // while the aimed column's EN is on, or the test has not done what it says.
  time row_start;

  task automatic wait_for(time offset);
    #(row_start + offset - $time);
  endtask

  task automatic reset_in_read(int column, int offset, int hold, string slot);
    wait_for(READ_START + column * COLUMN_SLOT + offset);
    if (en[column] !== 1'b1)
      $fatal(1, "the reset missed the %s slot of column %0d", slot, column);
    rst_n = 1'b0;
    #1 check_outputs($sformatf(", 1 ns into a reset in column %0d's %s slot", column, slot));
    #(hold - 1) rst_n = 1'b1;
    #1 check_outputs(", 1 ns after its release");
    @(posedge clk);
    row_start = $time;
  endtask

  initial begin
    rst_n = 1'b1;
    test = 1'b0;

    // first reset, asserted before the first clock edge and released mid-cycle
    #1 rst_n = 1'b0;
    #1 checking = 1'b1;
    check_outputs(", before the first clock edge");
    #31 rst_n = 1'b1;
    @(posedge clk);
    row_start = $time;

    // a normal row, then a test row cut by a reset in column 7's D1 slot
    wait_for(ROW / 2 + 3);
    test = 1'b1;
    row_start += ROW;
    reset_in_read(7, D1 + 23, 27, "D1");

    // a test row from its first edge, cut in column 20's D2 slot after its EN rose again
    reset_in_read(20, D2 + 74, 33, "D2");

    // a whole test row and the next row's pre-discharge
    wait_for(ROW / 3 + 6);
    test = 1'b0;
    wait_for(ROW + 100);
    checking = 1'b0;

    if (samples < 4 * ROW / TICK)
      $fatal(1, "only %0d samples checked", samples);
    $display("%0d samples of %0d outputs, %0d unknown", samples, 6 + 13 * COLUMNS, unknowns);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

  initial begin
    #100_000;
    $fatal(1, "sequencer_reset_tb did not finish");
  end

endmodule
