* ------------------------------------------------------------------------------
* inrush.sp   Power-up peak current, two-phase against phase II alone
* ------------------------------------------------------------------------------

.include cells/tk_readpath.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Each copy has its own meter on the array row and replica (vdda_a, vdda_b)
* and on its read path.

vdd    vdd     0  {vdd}
vss    vss     0  0
vma    vdda_a  0  {vdda}
vmb    vdda_b  0  {vdda}
vra    vread_a 0  {vdda}
vrb    vread_b 0  {vdda}

* ------------------------------------------------------------------------------
* Control inputs through std-cell buffers
* ------------------------------------------------------------------------------
* Row 0 and the replica power up at 20 ns in both copies.

vp1   p1_src   0  pwl(0 0 20n 0 20.1n {vdd} 200n {vdd} 200.1n 0)
vpre  pre_src  0  pwl(0 0 19n 0 19.1n {vdd} 200n {vdd} 200.1n 0)
vwle  wle_src  0  pwl(0 0 20n 0 20.1n {vdd} 200n {vdd} 200.1n 0)

xbp1  p1_src  vss vss vdd vdd p1     sky130_fd_sc_hd__buf_2
xbpre pre_src vss vss vdd vdd pre_in sky130_fd_sc_hd__buf_2
xbwle wle_src vss vss vdd vdd wle    sky130_fd_sc_hd__buf_2
xbr0  vss     vss vss vdd vdd row0   sky130_fd_sc_hd__buf_2
xbr1  vss     vss vss vdd vdd row1   sky130_fd_sc_hd__buf_2
xbr2  vss     vss vss vdd vdd row2   sky130_fd_sc_hd__buf_2
xbr3  vss     vss vss vdd vdd row3   sky130_fd_sc_hd__buf_2
xbc0  vss     vss vss vdd vdd col0   sky130_fd_sc_hd__buf_2
xbc1  vss     vss vss vdd vdd col1   sky130_fd_sc_hd__buf_2
xbsae vss     vss vss vdd vdd sae_in sky130_fd_sc_hd__buf_2
xbcen vss     vss vss vdd vdd col_en sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Two-phase copy
* ------------------------------------------------------------------------------

xdrv_a vdd vss row0 row1 row2 row3 p1 wle col0 col1 col_en sae_in pre_in det_lo_a det_st_a
+ supn1_0_a supn1_1_a supn1_2_a supn1_3_a supn1_4_a supn1_5_a supn1_6_a supn1_7_a
+ supn1_8_a supn1_9_a supn1_10_a supn1_11_a supn1_12_a supn1_13_a supn1_14_a supn1_15_a
+ supn2_0_a supn2_1_a supn2_2_a supn2_3_a supn2_4_a supn2_5_a supn2_6_a supn2_7_a
+ supn2_8_a supn2_9_a supn2_10_a supn2_11_a supn2_12_a supn2_13_a supn2_14_a supn2_15_a
+ rst0_a rst1_a rst2_a rst3_a rst4_a rst5_a rst6_a rst7_a rst8_a rst9_a rst10_a rst11_a
+ rst12_a rst13_a rst14_a rst15_a wl0_a wl1_a wl2_a wl3_a wl4_a wl5_a wl6_a wl7_a wl8_a
+ wl9_a wl10_a wl11_a wl12_a wl13_a wl14_a wl15_a supn1_rep_a supn2_rep_a rst_rep_a
+ pre_n_a sae_a sel_n0_a sel_n1_a sel_n2_a sel_n3_a rdy_a tk_drivers
xcore_a vdda_a vss supn1_0_a supn2_0_a rst0_a wl0_a vddv_a vrep_a det_lo_a det_st_a
+ bl0_a blb0_a bl1_a blb1_a bl2_a blb2_a bl3_a blb3_a bl4_a blb4_a bl5_a blb5_a bl6_a
+ blb6_a bl7_a blb7_a bl8_a blb8_a bl9_a blb9_a bl10_a blb10_a bl11_a blb11_a bl12_a
+ blb12_a bl13_a blb13_a bl14_a blb14_a bl15_a blb15_a tk_core
xrep_a vdda_a vss supn1_rep_a supn2_rep_a rst_rep_a vrep_a tk_replica
xrp_a vread_a vss pre_n_a sel_n0_a sel_n1_a sel_n2_a sel_n3_a sae_a bl0_a blb0_a bl1_a
+ blb1_a bl2_a blb2_a bl3_a blb3_a bl4_a blb4_a bl5_a blb5_a bl6_a blb6_a bl7_a blb7_a
+ bl8_a blb8_a bl9_a blb9_a bl10_a blb10_a bl11_a blb11_a bl12_a blb12_a bl13_a blb13_a
+ bl14_a blb14_a bl15_a blb15_a q0_a q1_a q2_a q3_a tk_readpath

* ------------------------------------------------------------------------------
* Phase II alone
* ------------------------------------------------------------------------------
* Both phase I devices are held off (supn1 at vdd), and ph2 latches as soon
* as p1 rises, so the same drivers switch the phase II devices of the row
* and the replica from a discharged vddv.

xbearly p1 vss vss vdd vdd early_b sky130_fd_sc_hd__buf_1
xdrv_b vdd vss row0 row1 row2 row3 p1 wle col0 col1 col_en sae_in pre_in early_b det_st_b
+ supn1_0_b supn1_1_b supn1_2_b supn1_3_b supn1_4_b supn1_5_b supn1_6_b supn1_7_b
+ supn1_8_b supn1_9_b supn1_10_b supn1_11_b supn1_12_b supn1_13_b supn1_14_b supn1_15_b
+ supn2_0_b supn2_1_b supn2_2_b supn2_3_b supn2_4_b supn2_5_b supn2_6_b supn2_7_b
+ supn2_8_b supn2_9_b supn2_10_b supn2_11_b supn2_12_b supn2_13_b supn2_14_b supn2_15_b
+ rst0_b rst1_b rst2_b rst3_b rst4_b rst5_b rst6_b rst7_b rst8_b rst9_b rst10_b rst11_b
+ rst12_b rst13_b rst14_b rst15_b wl0_b wl1_b wl2_b wl3_b wl4_b wl5_b wl6_b wl7_b wl8_b
+ wl9_b wl10_b wl11_b wl12_b wl13_b wl14_b wl15_b supn1_rep_b supn2_rep_b rst_rep_b
+ pre_n_b sae_b sel_n0_b sel_n1_b sel_n2_b sel_n3_b rdy_b tk_drivers
xcore_b vdda_b vss vdd supn2_0_b rst0_b wl0_b vddv_b vrep_b det_lo_b det_st_b bl0_b
+ blb0_b bl1_b blb1_b bl2_b blb2_b bl3_b blb3_b bl4_b blb4_b bl5_b blb5_b bl6_b blb6_b
+ bl7_b blb7_b bl8_b blb8_b bl9_b blb9_b bl10_b blb10_b bl11_b blb11_b bl12_b blb12_b
+ bl13_b blb13_b bl14_b blb14_b bl15_b blb15_b tk_core
xrep_b vdda_b vss vdd supn2_rep_b rst_rep_b vrep_b tk_replica
xrp_b vread_b vss pre_n_b sel_n0_b sel_n1_b sel_n2_b sel_n3_b sae_b bl0_b blb0_b bl1_b
+ blb1_b bl2_b blb2_b bl3_b blb3_b bl4_b blb4_b bl5_b blb5_b bl6_b blb6_b bl7_b blb7_b
+ bl8_b blb8_b bl9_b blb9_b bl10_b blb10_b bl11_b blb11_b bl12_b blb12_b bl13_b blb13_b
+ bl14_b blb14_b bl15_b blb15_b q0_b q1_b q2_b q3_b tk_readpath

* ------------------------------------------------------------------------------
* Waveforms for benches/meas_inrush.py
* ------------------------------------------------------------------------------

.control
save vdd p1 i(vma) i(vmb) xdrv_a.ph2 xdrv_b.ph2 supn2_0_a wl0_a wl0_b vddv_a vrep_a
tran 0.1n 230n

let ia = -i(vma)
let ib = -i(vmb)
let ph2_a = v(xdrv_a.ph2)
let ph2_b = v(xdrv_b.ph2)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.txt vdd p1 ia ib ph2_a ph2_b supn2_0_a wl0_a wl0_b vddv_a vrep_a
.endc

.end
