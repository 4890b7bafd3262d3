* stub tile
* ==============================================================================
* stub_tile.sp
* Corner and a resistive TILE_PUFCC for the offset bench
* ==============================================================================

.temp @TEMP_C@
.param vdd=@VDD_V@

* No models are loaded, so the tile is resistors alone.
.subckt TILE_PUFCC EQ Q QB Y VPWR VGND
Req EQ VGND 1meg
Rq  Q  VGND 10k
Rqb QB VGND 10k
Ry  Y  VGND 10k
Rs  VPWR VGND 1meg
.ends
