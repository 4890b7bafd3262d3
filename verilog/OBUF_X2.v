// ==============================================================================
// OBUF_X2.v
// Output buffer X2 with the replica load of AB
// ==============================================================================

`timescale 1ns / 1ps

module OBUF_X2 (A, AB, Y, VPWR, VGND);
  input  A;
  input  AB;
  output Y;
  inout  VPWR;
  inout  VGND;

  // AB only loads a replica of the input stage
  buf (Y, A);
endmodule
