* ------------------------------------------------------------------------------
* powerup.sp   One array row through phase I, for its decision point
* ------------------------------------------------------------------------------
* The row's cells decide on the phase I ramp, some 20 ns before ph2 rises, so
* phase II stays off here. Bit lines sit at vdda and the wordline stays low.

.param t_p1 = 10n

vss    vss   0  0
vdda   vdda  0  {vdda}
vdd    vdd   0  {vdd}

* p1 through the drivers' own buffer and inverter
vp1   p1_src  0  pwl(0 0 {t_p1} 0 {t_p1 + 1n} {vdd})
xbp1  p1_src  vss vss vdd vdd p1d   sky130_fd_sc_hd__buf_1
xip1  p1d     vss vss vdd vdd selb  sky130_fd_sc_hd__inv_1

xhd   vdd vss selb vss supn1 supn2 rst tk_hdrdrv

xrow  vdda vss supn1 supn2 rst vss vddv
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda tk_row
