// ==============================================================================
// TILE_PUFSA.v
// One PUFSA_X1 bit with its end caps and output buffer
// ==============================================================================

`timescale 1ns / 1ps

module TILE_PUFSA (PRE_N, CLK, Q, QB, Y, VPWR, VGND);
  input  PRE_N;
  input  CLK;
  output Q;
  output QB;
  output Y;
  inout  VPWR;
  inout  VGND;

  parameter RESPONSE = 1'b0;

  TAPCAP tap0 (.VPWR(VPWR), .VGND(VGND));
  PUFSA_X1 #(.RESPONSE(RESPONSE)) bit0 (.PRE_N(PRE_N), .CLK(CLK), .Q(Q), .QB(QB), .VPWR(VPWR), .VGND(VGND));
  OBUF_X2 obuf0 (.A(Q), .AB(QB), .Y(Y), .VPWR(VPWR), .VGND(VGND));
  TAPCAP tap1 (.VPWR(VPWR), .VGND(VGND));
endmodule
