* ------------------------------------------------------------------------------
* agree.sp   All sixteen rows powered up at once
* ------------------------------------------------------------------------------
* The array comes first, as in the whole-macro benches, because mismatch is
* drawn in netlist order: both then hold the same cells. model/agree_bench.py
* adds the forcing branches and the analyses.

.include cells/tk_array.spice

.param p1_dc = 0
.param t_p1  = 20n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vss    vss   0  0
vdda   vdda  0  {vdda}
vdd    vdd   0  {vdd}

* ------------------------------------------------------------------------------
* Array, replica and drivers
* ------------------------------------------------------------------------------
* The bit lines sit at vdda, where the precharge leaves them, and wle stays
* low, so no wordline opens.

xarr vdda vss supn1_0 supn1_1 supn1_2 supn1_3 supn1_4 supn1_5 supn1_6 supn1_7 supn1_8
+ supn1_9 supn1_10 supn1_11 supn1_12 supn1_13 supn1_14 supn1_15 supn2_0 supn2_1 supn2_2
+ supn2_3 supn2_4 supn2_5 supn2_6 supn2_7 supn2_8 supn2_9 supn2_10 supn2_11 supn2_12
+ supn2_13 supn2_14 supn2_15 rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11
+ rst12 rst13 rst14 rst15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+ wl14 wl15 vrep det_lo det_st
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda tk_array

xrep vdda vss supn1_rep supn2_rep rst_rep vrep tk_replica

* Row 0 is decoded as in the macro. Rows 1 to 15 get a header drive each,
* fed from the drivers' own p1 and ph2 nets, so every row and the replica
* switch on the same edges.
xdrv vdd vss vss vss vss vss p1 vss vss vss vss vss vdd det_lo det_st
+ supn1_0 nc1_1 nc1_2 nc1_3 nc1_4 nc1_5 nc1_6 nc1_7 nc1_8 nc1_9 nc1_10 nc1_11 nc1_12 nc1_13 nc1_14 nc1_15
+ supn2_0 nc2_1 nc2_2 nc2_3 nc2_4 nc2_5 nc2_6 nc2_7 nc2_8 nc2_9 nc2_10 nc2_11 nc2_12 nc2_13 nc2_14 nc2_15
+ rst0 ncr1 ncr2 ncr3 ncr4 ncr5 ncr6 ncr7 ncr8 ncr9 ncr10 ncr11 ncr12 ncr13 ncr14 ncr15
+ wl0 ncw1 ncw2 ncw3 ncw4 ncw5 ncw6 ncw7 ncw8 ncw9 ncw10 ncw11 ncw12 ncw13 ncw14 ncw15
+ supn1_rep supn2_rep rst_rep pre_n sae sel_n0 sel_n1 sel_n2 sel_n3 rdy tk_drivers

xhd1  vdd vss xdrv.selb_rep xdrv.ph2 supn1_1  supn2_1  rst1  tk_hdrdrv
xhd2  vdd vss xdrv.selb_rep xdrv.ph2 supn1_2  supn2_2  rst2  tk_hdrdrv
xhd3  vdd vss xdrv.selb_rep xdrv.ph2 supn1_3  supn2_3  rst3  tk_hdrdrv
xhd4  vdd vss xdrv.selb_rep xdrv.ph2 supn1_4  supn2_4  rst4  tk_hdrdrv
xhd5  vdd vss xdrv.selb_rep xdrv.ph2 supn1_5  supn2_5  rst5  tk_hdrdrv
xhd6  vdd vss xdrv.selb_rep xdrv.ph2 supn1_6  supn2_6  rst6  tk_hdrdrv
xhd7  vdd vss xdrv.selb_rep xdrv.ph2 supn1_7  supn2_7  rst7  tk_hdrdrv
xhd8  vdd vss xdrv.selb_rep xdrv.ph2 supn1_8  supn2_8  rst8  tk_hdrdrv
xhd9  vdd vss xdrv.selb_rep xdrv.ph2 supn1_9  supn2_9  rst9  tk_hdrdrv
xhd10 vdd vss xdrv.selb_rep xdrv.ph2 supn1_10 supn2_10 rst10 tk_hdrdrv
xhd11 vdd vss xdrv.selb_rep xdrv.ph2 supn1_11 supn2_11 rst11 tk_hdrdrv
xhd12 vdd vss xdrv.selb_rep xdrv.ph2 supn1_12 supn2_12 rst12 tk_hdrdrv
xhd13 vdd vss xdrv.selb_rep xdrv.ph2 supn1_13 supn2_13 rst13 tk_hdrdrv
xhd14 vdd vss xdrv.selb_rep xdrv.ph2 supn1_14 supn2_14 rst14 tk_hdrdrv
xhd15 vdd vss xdrv.selb_rep xdrv.ph2 supn1_15 supn2_15 rst15 tk_hdrdrv

* ------------------------------------------------------------------------------
* p1 through a kit buffer
* ------------------------------------------------------------------------------
* p1_dc holds p1 high for the operating points that follow the power-up.

vp1  p1_src  0  pwl(0 {p1_dc * vdd} {t_p1} {p1_dc * vdd} {t_p1 + 1n} {vdd})
xbp1 p1_src  vss vss vdd vdd p1  sky130_fd_sc_hd__buf_1
