* ------------------------------------------------------------------------------
* wlgate.sp   Wordline gating when det_st trips before det_lo
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd    vdd   0  {vdd}
vss    vss   0  0
vdda   vdda  0  {vdda}

* ------------------------------------------------------------------------------
* Control inputs and detector outputs through std-cell buffers
* ------------------------------------------------------------------------------
* p1 and wle rise at 20 ns. det_st rises at 40 ns, 20 ns before det_lo.

vp1    p1_src    0  pwl(0 0 20n 0 20.1n {vdd})
vpre   pre_src   0  pwl(0 0 19n 0 19.1n {vdd})
vwle   wle_src   0  pwl(0 0 20n 0 20.1n {vdd})
vst    st_src    0  pwl(0 0 40n 0 40.1n {vdd})
vlo    lo_src    0  pwl(0 0 60n 0 60.1n {vdd})

xbp1   p1_src   vss vss vdd vdd p1     sky130_fd_sc_hd__buf_2
xbpre  pre_src  vss vss vdd vdd pre_in sky130_fd_sc_hd__buf_2
xbwle  wle_src  vss vss vdd vdd wle    sky130_fd_sc_hd__buf_2
xbst   st_src   vss vss vdd vdd det_st sky130_fd_sc_hd__buf_1
xblo   lo_src   vss vss vdd vdd det_lo sky130_fd_sc_hd__buf_1
xbr0   vss      vss vss vdd vdd row0   sky130_fd_sc_hd__buf_2
xbr1   vss      vss vss vdd vdd row1   sky130_fd_sc_hd__buf_2
xbr2   vss      vss vss vdd vdd row2   sky130_fd_sc_hd__buf_2
xbr3   vss      vss vss vdd vdd row3   sky130_fd_sc_hd__buf_2
xbc0   vss      vss vss vdd vdd col0   sky130_fd_sc_hd__buf_2
xbc1   vss      vss vss vdd vdd col1   sky130_fd_sc_hd__buf_2
xbsae  vss      vss vss vdd vdd sae_in sky130_fd_sc_hd__buf_2
xbcen  vss      vss vss vdd vdd col_en sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Drivers with the loads of row 0 and the replica
* ------------------------------------------------------------------------------

xdrv vdd vss row0 row1 row2 row3 p1 wle col0 col1 col_en sae_in pre_in det_lo det_st
+ supn1_0 supn1_1 supn1_2 supn1_3 supn1_4 supn1_5 supn1_6 supn1_7
+ supn1_8 supn1_9 supn1_10 supn1_11 supn1_12 supn1_13 supn1_14 supn1_15
+ supn2_0 supn2_1 supn2_2 supn2_3 supn2_4 supn2_5 supn2_6 supn2_7
+ supn2_8 supn2_9 supn2_10 supn2_11 supn2_12 supn2_13 supn2_14 supn2_15
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11
+ rst12 rst13 rst14 rst15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8
+ wl9 wl10 wl11 wl12 wl13 wl14 wl15 supn1_rep supn2_rep rst_rep
+ pre_n sae sel_n0 sel_n1 sel_n2 sel_n3 rdy tk_drivers
xrow vdda vss supn1_0 supn2_0 rst0 wl0 vddv
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda tk_row
xrep vdda vss supn1_rep supn2_rep rst_rep vrep tk_replica

* ------------------------------------------------------------------------------
* Waveforms for benches/meas_wlgate.py
* ------------------------------------------------------------------------------

.control
save vdd p1 det_st det_lo supn2_rep wl0 xdrv.ph2 xdrv.wl_en
tran 0.1n 100n

let ph2 = v(xdrv.ph2)
let wl_en = v(xdrv.wl_en)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.txt vdd p1 det_st det_lo supn2_rep wl0 ph2 wl_en
.endc

.end
