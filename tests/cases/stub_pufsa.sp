* stub pufsa
* ==============================================================================
* stub_pufsa.sp
* Behavioural TILE_PUFSA and PUFSA_X1 for the force benches
* ==============================================================================

.temp 25
.param vdd=@VDD_V@
.param v_half={@VDD_V@ / 2}

* No models are loaded. The stubs read the sense of the injection from the bench's own Vsign,
* so that each outcome is stated rather than resolved.
.global sign

* Each output follows its level through 100 ps. With PRE_N low the outputs sit at PRE_FRAC of
* VPWR; once CLK has risen, Q takes Q_PLUS or Q_MINUS of vdd and QB the rest until PRE_N falls;
* in between they sit at their gap levels. The flag ev holds the evaluation until PRE_N falls.
.subckt TILE_PUFSA PRE_N CLK Q QB Y VPWR VGND
Bev VGND ev I = (v(CLK) > {v_half}) ? 1m * (1 - v(ev)) : ((v(PRE_N) < {v_half}) ? -1m * v(ev) : 0)
Cev ev VGND 1f
Bq  qt  VGND V = (v(PRE_N) < {v_half}) ? @PRE_FRAC@ * v(VPWR) : ((v(ev) > 0.5) ?
+ ((v(sign) > 0) ? @Q_PLUS@ * {vdd} : @Q_MINUS@ * {vdd}) : @Q_GAP@ * {vdd})
Bqb qbt VGND V = (v(PRE_N) < {v_half}) ? @PRE_FRAC@ * v(VPWR) : ((v(ev) > 0.5) ?
+ ((v(sign) > 0) ? (1 - @Q_PLUS@) * {vdd} : (1 - @Q_MINUS@) * {vdd}) : @QB_GAP@ * {vdd})
By  yt  VGND V = (v(ev) > 0.5 && v(PRE_N) > {v_half}) ?
+ ((v(sign) > 0) ? @Y_PLUS@ * {vdd} : @Y_MINUS@ * {vdd}) : v(VPWR)
Rq  qt  Q  10
Rqb qbt QB 10
Ry  yt  Y  10
Cq  Q  VGND 10p
Cqb QB VGND 10p
Cy  Y  VGND 10p

* supply: the gap current, a spike on PRE_N's rising edge that the gap figure must leave out,
* and an active current while CLK is high and after PRE_N falls again
Bs VPWR VGND I = ((v(PRE_N) > {v_half} && v(CLK) < {v_half} && v(ev) < 0.5) ? @I_GAP@ : 0)
+ + ((time < 3n && v(PRE_N) > 0.02 * {vdd} && v(PRE_N) < 0.98 * {vdd}) ? @I_EDGE@ : 0)
+ + ((v(CLK) > {v_half} || (time > 3n && v(PRE_N) < {v_half})) ? @I_ACTIVE@ : 0)
.ends

.subckt PUFSA_X1 PRE_N CLK Q QB VPWR VGND
XT PRE_N CLK Q QB y VPWR VGND TILE_PUFSA
.ends
