// Sequencer wrapper for ngspice d_cosim with one input and one output vector.
`timescale 1ns / 1ps

module seq_cosim #(
  parameter int COLUMNS = 2,
  parameter int D1_TICKS = 5
) (
  input  logic [2:0] inputs,         // {test, rst_n, clk}
  output logic [17:0] outputs        // column 0 and row signals, PRE first
);

  logic [COLUMNS-1:0] shs, shr, xbar, bs, br, bsp, brn, nrst, prst, sl, sb, en, tst;
  logic pre, sel, reset, d1v, d2v;

  sequencer #(.COLUMNS(COLUMNS), .D1_TICKS(D1_TICKS)) sequencer (
    .clk(inputs[0]),
    .rst_n(inputs[1]),
    .test(inputs[2]),
    .PRE(pre),
    .SEL(sel),
    .RESET(reset),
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

  // d_cosim maps the first node of its output list to the top bit.
  assign outputs = {pre, sel, reset, shs[0], shr[0], xbar[0], bs[0], br[0], bsp[0], brn[0],
                    nrst[0], prst[0], sl[0], sb[0], en[0], tst[0], d1v, d2v};

endmodule
