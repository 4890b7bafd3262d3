// ==============================================================================
// toss_block.v
// PUFCC_X1 and PUFSA_X1 bits with drivers and capture
// ==============================================================================

module toss_block (clk, eq, sa_pre_n, sa_clk, resp);
  input        clk;
  input        eq;
  input        sa_pre_n;
  input        sa_clk;
  output [4:0] resp;

  wire       eq_bits;
  wire       tie_hi;
  wire       tie_lo;
  wire       pre_n_bits;
  wire       clk_bits;
  wire [4:0] q;
  wire [4:0] qb;
  wire [4:0] y;

  // Ties and drivers of equalise, precharge and evaluate
  TIE      tie       (.HI(tie_hi), .LO(tie_lo));
  EVDRV_X2 evdrv     (.A(eq), .Y(eq_bits));
  EVDRV_X2 evdrv_pre (.A(sa_pre_n), .Y(pre_n_bits));
  EVDRV_X2 evdrv_clk (.A(sa_clk), .Y(clk_bits));

  // Bits
  PUFCC_X1 bit0 (.EQ(eq_bits), .Q(q[0]), .QB(qb[0]));
  PUFCC_X1 bit1 (.EQ(eq_bits), .Q(q[1]), .QB(qb[1]));
  PUFCC_X1 bit2 (.EQ(eq_bits), .Q(q[2]), .QB(qb[2]));
  PUFCC_X1 bit3 (.EQ(eq_bits), .Q(q[3]), .QB(qb[3]));
  PUFSA_X1 bit4 (.PRE_N(pre_n_bits), .CLK(clk_bits), .Q(q[4]), .QB(qb[4]));

  // Output buffers, QB on the replica input
  OBUF_X2 obuf0 (.A(q[0]), .AB(qb[0]), .Y(y[0]));
  OBUF_X2 obuf1 (.A(q[1]), .AB(qb[1]), .Y(y[1]));
  OBUF_X2 obuf2 (.A(q[2]), .AB(qb[2]), .Y(y[2]));
  OBUF_X2 obuf3 (.A(q[3]), .AB(qb[3]), .Y(y[3]));
  OBUF_X2 obuf4 (.A(q[4]), .AB(qb[4]), .Y(y[4]));

  // Capture, scan inputs and reset tied off
  sky130_fd_sc_hd__sdfrtp_1 capture0 (.CLK(clk), .D(y[0]), .SCD(tie_lo), .SCE(tie_lo), .RESET_B(tie_hi), .Q(resp[0]));
  sky130_fd_sc_hd__sdfrtp_1 capture1 (.CLK(clk), .D(y[1]), .SCD(tie_lo), .SCE(tie_lo), .RESET_B(tie_hi), .Q(resp[1]));
  sky130_fd_sc_hd__sdfrtp_1 capture2 (.CLK(clk), .D(y[2]), .SCD(tie_lo), .SCE(tie_lo), .RESET_B(tie_hi), .Q(resp[2]));
  sky130_fd_sc_hd__sdfrtp_1 capture3 (.CLK(clk), .D(y[3]), .SCD(tie_lo), .SCE(tie_lo), .RESET_B(tie_hi), .Q(resp[3]));
  sky130_fd_sc_hd__sdfrtp_1 capture4 (.CLK(clk), .D(y[4]), .SCD(tie_lo), .SCE(tie_lo), .RESET_B(tie_hi), .Q(resp[4]));
endmodule
