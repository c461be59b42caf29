* ------------------------------------------------------------------------------
* powerup.sp   Replica power-up through both detectors and the drivers
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd    vdd   0  {vdd}
vss    vss   0  0
vdda   vdda  0  {vdda}

* The replica's own supply holds VDDA through the power-ups. It then falls to
* 0 V, rises to 1.25 V and climbs on through phase II at 0.5 mV/ns, so tk_det_lo
* trips on a slow ramp in the same instance. Its slow-ramp trip lies at 1.33 to
* 1.42 V at every corner (290 to 570 mV under VDDA); a ramp from 300 mV under
* VDDA started above it at tt, ff and fs, where it tripped on the fast rise.
vrsup  vdda_rep 0  pwl(0 {vdda} 450n {vdda} 470n 0 500n 0 530n 1.25 {530n + (vdda - 1.25) * 2u} {vdda}
+                      {550n + (vdda - 1.25) * 2u} {vdda})

* slowtrip follows det_lo only on the slow ramp, and the run stops once it
* has risen
bslow  slowtrip 0  v = time > 530n ? v(det_lo) : 0

* The phase II header cannot pull vrep below a pfet threshold once its source
* has fallen, and the 0.66 to 0.71 V left on vrep did not always re-arm the
* detectors. A switch empties vrep during the dip, so both re-arm.
vdis   dis   0  pwl(0 0 475n 0 476n 1 495n 1 496n 0)
sdis   vrep  0  dis 0 discharge
.model discharge sw vt=0.5 vh=0.1 ron=1k roff=1e12

* ------------------------------------------------------------------------------
* Control inputs through std-cell buffers
* ------------------------------------------------------------------------------
* Three power-ups of row 0 and the replica at 20, 170 and 320 ns, each after a
* reset of two clock cycles as the sequencer gives at least. p1 then stays
* high, so ph2 stays latched and the replica supply follows its own source.

vp1   p1_src   0  pwl(0 0 20n 0 20.1n {vdd} 150n {vdd} 150.1n 0 170n 0 170.1n {vdd}
+                     300n {vdd} 300.1n 0 320n 0 320.1n {vdd})
vpre  pre_src  0  pwl(0 0 19n 0 19.1n {vdd})

xbp1  p1_src  vss vss vdd vdd p1     sky130_fd_sc_hd__buf_2
xbpre pre_src vss vss vdd vdd pre_in sky130_fd_sc_hd__buf_2
xbwle vss     vss vss vdd vdd wle    sky130_fd_sc_hd__buf_2
xbr0  vss     vss vss vdd vdd row0   sky130_fd_sc_hd__buf_2
xbr1  vss     vss vss vdd vdd row1   sky130_fd_sc_hd__buf_2
xbr2  vss     vss vss vdd vdd row2   sky130_fd_sc_hd__buf_2
xbr3  vss     vss vss vdd vdd row3   sky130_fd_sc_hd__buf_2
xbc0  vss     vss vss vdd vdd col0   sky130_fd_sc_hd__buf_2
xbc1  vss     vss vss vdd vdd col1   sky130_fd_sc_hd__buf_2
xbsae vss     vss vss vdd vdd sae_in sky130_fd_sc_hd__buf_2
xbcen vss     vss vss vdd vdd col_en sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Drivers, row 0 with the detectors, replica
* ------------------------------------------------------------------------------
* The bit lines of row 0 are held at vdda, and wle stays low, so the wordline
* never opens.

xdrv vdd vss row0 row1 row2 row3 p1 wle col0 col1 col_en sae_in pre_in det_lo det_st
+ supn1_0 supn1_1 supn1_2 supn1_3 supn1_4 supn1_5 supn1_6 supn1_7
+ supn1_8 supn1_9 supn1_10 supn1_11 supn1_12 supn1_13 supn1_14 supn1_15
+ supn2_0 supn2_1 supn2_2 supn2_3 supn2_4 supn2_5 supn2_6 supn2_7
+ supn2_8 supn2_9 supn2_10 supn2_11 supn2_12 supn2_13 supn2_14 supn2_15
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11
+ rst12 rst13 rst14 rst15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8
+ wl9 wl10 wl11 wl12 wl13 wl14 wl15 supn1_rep supn2_rep rst_rep
+ pre_n sae sel_n0 sel_n1 sel_n2 sel_n3 rdy tk_drivers
xcore vdda vss supn1_0 supn2_0 rst0 wl0 vddv vrep det_lo det_st
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda tk_core
xrep vdda_rep vss supn1_rep supn2_rep rst_rep vrep tk_replica

* ------------------------------------------------------------------------------
* Waveforms for benches/meas_powerup.py
* ------------------------------------------------------------------------------

.control
save vdd vdda vdda_rep vrep det_lo det_st slowtrip supn1_rep xdrv.ph2 xdrv.wl_en
+ xrep.x0.data  xrep.x0.datan  xrep.x1.data  xrep.x1.datan  xrep.x2.data  xrep.x2.datan
+ xrep.x3.data  xrep.x3.datan  xrep.x4.data  xrep.x4.datan  xrep.x5.data  xrep.x5.datan
+ xrep.x6.data  xrep.x6.datan  xrep.x7.data  xrep.x7.datan  xrep.x8.data  xrep.x8.datan
+ xrep.x9.data  xrep.x9.datan  xrep.x10.data xrep.x10.datan xrep.x11.data xrep.x11.datan
+ xrep.x12.data xrep.x12.datan xrep.x13.data xrep.x13.datan xrep.x14.data xrep.x14.datan
+ xrep.x15.data xrep.x15.datan
stop when v(slowtrip) > 1.2
tran 0.1n 2030n

let ph2 = v(xdrv.ph2)
let wl_en = v(xdrv.wl_en)
set names = "vdd vdda vdda_rep vrep det_lo det_st supn1_rep ph2 wl_en"
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let data{$cell} = v(xrep.x{$cell}.data)
  let datan{$cell} = v(xrep.x{$cell}.datan)
  set names = "$names data{$cell} datan{$cell}"
end
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.txt $names
.endc

.end
