* ==============================================================================
* sa_cell.sp
* TILE_PUFSA schematic, one instance per finger
* ==============================================================================

* first power-up, precharge, gap, then CLK
* The including deck sets vdd, t_ramp, t_pre, t_gap and t_edge.
.param t_clk={t_pre + t_edge + t_gap}
Vpwr vpwr 0 pwl(0 0 {t_ramp} {vdd})
Vpre pre_n 0 pwl(0 0 {t_pre} 0 {t_pre + t_edge} {vdd})
Vclk clk 0 pwl(0 0 {t_clk} 0 {t_clk + t_edge} {vdd})

* One instance per finger, so that each finger draws its own mismatch.
* MNA and MPA, driving q
XMNA1 q qb tail 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNA2 q qb tail 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNA3 q qb tail 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNA4 q qb tail 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA1 q qb vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPA2 q qb vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPA3 q qb vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPA4 q qb vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* MNB and MPB, driving qb
XMNB1 qb q tail 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB2 qb q tail 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB3 qb q tail 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB4 qb q tail 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPB1 qb q vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPB2 qb q vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPB3 qb q vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPB4 qb q vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* precharge
XMPRA1 q pre_n vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPRA2 q pre_n vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPRB1 qb pre_n vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPRB2 qb pre_n vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* clocked tail
XMT1 tail clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT2 tail clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* dummies, gates on qb and on q
XMDNA1 tail qb tail 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMDNA2 tail qb tail 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMDPA1 vpwr qb vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMDPA2 vpwr qb vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMDNB1 tail q tail 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMDNB2 tail q tail 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMDPB1 vpwr q vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMDPB2 vpwr q vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* OBUF_X2, A on q
XMN1 n1 q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 n1 q vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN2A y n1 0 0 sky130_fd_pr__nfet_01v8 w=0.435 l=0.15
XMN2B y n1 0 0 sky130_fd_pr__nfet_01v8 w=0.435 l=0.15
XMN2C y n1 0 0 sky130_fd_pr__nfet_01v8 w=0.435 l=0.15
XMP2A y n1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.665 l=0.15
XMP2B y n1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.665 l=0.15
XMP2C y n1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.665 l=0.15

* OBUF_X2, replica stages with AB on qb
XMN1B n1b qb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1B n1b qb vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN2BA yb n1b 0 0 sky130_fd_pr__nfet_01v8 w=0.435 l=0.15
XMN2BB yb n1b 0 0 sky130_fd_pr__nfet_01v8 w=0.435 l=0.15
XMN2BC yb n1b 0 0 sky130_fd_pr__nfet_01v8 w=0.435 l=0.15
XMP2BA yb n1b vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.665 l=0.15
XMP2BB yb n1b vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.665 l=0.15
XMP2BC yb n1b vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.665 l=0.15

* injection from qb into q, only from CLK rising on
* bisect.ctl alters the dc value of Vioff, in A, which Binj gates. A plain current source would
* flow through the gap too, where q and qb float and it would integrate.
Vioff ioff 0 dc 0
Vgate gate 0 pwl(0 0 {t_clk} 0 {t_clk + t_edge} 1)
Binj qb q I = v(ioff) * v(gate)
