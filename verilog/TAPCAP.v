// ==============================================================================
// TAPCAP.v
// Well taps and end cap, no logic
// ==============================================================================

`timescale 1ns / 1ps

module TAPCAP (VPWR, VGND);
  inout VPWR;
  inout VGND;
endmodule
