// ==============================================================================
// TIE.v
// Tie-high and tie-low
// ==============================================================================

`timescale 1ns / 1ps

module TIE (HI, LO, VPWR, VGND);
  output HI;
  output LO;
  inout  VPWR;
  inout  VGND;

  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
