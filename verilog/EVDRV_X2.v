// ==============================================================================
// EVDRV_X2.v
// Evaluate driver, non-inverting, X2
// ==============================================================================

`timescale 1ns / 1ps

module EVDRV_X2 (A, Y, VPWR, VGND);
  input  A;
  output Y;
  inout  VPWR;
  inout  VGND;

  buf (Y, A);
endmodule
