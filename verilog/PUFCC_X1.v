// ==============================================================================
// PUFCC_X1.v
// Cross-coupled PUF bit, response fixed by RESPONSE
// ==============================================================================

`timescale 1ns / 1ps

module PUFCC_X1 (EQ, Q, QB, VPWR, VGND);
  input  EQ;
  output Q;
  output QB;
  inout  VPWR;
  inout  VGND;

  parameter RESPONSE = 1'b0;

  // Q and QB are held together while EQ is high, so both read x until release.
  reg bit_r;
  always @(EQ)
    bit_r = (EQ === 1'b0) ? RESPONSE : 1'bx;

  buf (Q, bit_r);
  not (QB, bit_r);

  // EQ falling to the bit resolved, from force_pufcc at tt_025C_1v80 (signoff run of 2026-12-20)
  specify
    (EQ => Q)  = (0.315, 0.317);
    (EQ => QB) = (0.317, 0.315);
  endspecify
endmodule
