// Sequencer wrapper for ngspice d_cosim with one input and one output vector.
`timescale 1ns / 1ps

module seq_cosim #(
  parameter int COLUMNS = 2,
  parameter int D1_TICKS = 5
) (
  input  logic [3:0] inputs,         // {last, test, rst_n, clk}
  output logic [19:0] outputs        // probed column and row signals, PRE first, in the
                                     // order of seqio's ports: PRE SEL RESET SHS SHR XBAR BS BR
                                     // BSP BRN NRST PRST SL SB EN TST TROW D1V D2V DUMP
);

  logic [COLUMNS-1:0] shs, shr, xbar, bs, br, bsp, brn, nrst, prst, sl, sb, en, tst;
  logic pre, trow, sel, reset, d1v, d2v, dump;
  int probe;

  sequencer #(.COLUMNS(COLUMNS), .D1_TICKS(D1_TICKS)) sequencer (
    .clk(inputs[0]),
    .rst_n(inputs[1]),
    .test(inputs[2]),
    .PRE(pre),
    .TROW(trow),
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

  // The channel follows column 0, or the last column of the bus while LAST is high. Change
  // LAST only in pre-discharge, after the last column has released its wrap.
  assign probe = inputs[3] ? COLUMNS - 1 : 0;

  // A column's islands reset with its bottoms connected only in its D2 slot, so DUMP marks
  // the D2 reset of whichever column reads in the slot, the probed one included.
  assign dump = |(nrst & bsp);

  // D1V and D2V strobe every column, so only the probed column's strobes are passed.
  // d_cosim maps the first node of its output list to the top bit.
  assign outputs = {pre, sel, reset, shs[probe], shr[probe], xbar[probe], bs[probe], br[probe],
                    bsp[probe], brn[probe], nrst[probe], prst[probe], sl[probe], sb[probe],
                    en[probe], tst[probe], trow, d1v & en[probe], d2v & en[probe], dump};

endmodule
