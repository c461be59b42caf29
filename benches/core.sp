* ------------------------------------------------------------------------------
* core.sp   Reset of the drawn core alone
* ------------------------------------------------------------------------------

.include cells/tk_hdrdrv.spice
.include cells/tk_precharge.spice
.include cells/tk_cell.spice
.include cells/tk_header.spice
.include cells/tk_replica.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd   vdd   0  {vdd}
vss   vss   0  0
vdda  vdda  0  {vdda}

* ------------------------------------------------------------------------------
* Control inputs through kit buffers
* ------------------------------------------------------------------------------
* The row powers up at 20 ns, phase II starts at 70 ns, the wordline opens
* at 110 ns, and p1 falls at 150 ns, which resets the row.

vp1   p1_src   0  pwl(0 0 20n 0 20.1n {vdd} 150n {vdd} 150.1n 0)
vph2  ph2_src  0  pwl(0 0 70n 0 70.1n {vdd} 150n {vdd} 150.1n 0)
vwlg  wlg_src  0  pwl(0 0 110n 0 110.1n {vdd} 150n {vdd} 150.1n 0)
vpre  pre_src  0  pwl(0 0 19n 0 19.1n {vdd} 150n {vdd} 150.1n 0)

xbp1  p1_src  vss vss vdd vdd p1     sky130_fd_sc_hd__buf_2
xbph2 ph2_src vss vss vdd vdd ph2    sky130_fd_sc_hd__buf_2
xbwlg wlg_src vss vss vdd vdd wlg    sky130_fd_sc_hd__buf_2
xbpre pre_src vss vss vdd vdd pre_in sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Row drive as in tk_drivers
* ------------------------------------------------------------------------------

xsel  p1          vss vss vdd vdd selb   sky130_fd_sc_hd__inv_2
xsrep p1          vss vss vdd vdd selb_r sky130_fd_sc_hd__inv_2
xhd   vdd vss selb ph2 supn1 supn2 rst tk_hdrdrv
xhdr  vdd vss selb_r ph2 supn1_r supn2_r rst_r tk_hdrdrv
xwl   selb wlg    vss vss vdd vdd wl     sky130_fd_sc_hd__and2b_4
xpre  pre_in      vss vss vdd vdd pre_n  sky130_fd_sc_hd__buf_4

* detector outputs load the inputs of the phase II and wordline latches
xldlo det_lo ph2 p1 vss vss vdd vdd ph2_set sky130_fd_sc_hd__o21a_2
xldst det_st ph2 vss vss vdd vdd wl_set sky130_fd_sc_hd__and2_1

* ------------------------------------------------------------------------------
* Replica row and the core
* ------------------------------------------------------------------------------

xrep  vdda vss supn1_r supn2_r rst_r vrep tk_replica

xdut  vdda vss supn1 supn2 rst wl vddv vrep det_lo det_st
+ bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 tk_core

* precharged bit lines
xpc0  vdda bl0  blb0  pre_n tk_precharge
xpc1  vdda bl1  blb1  pre_n tk_precharge
xpc2  vdda bl2  blb2  pre_n tk_precharge
xpc3  vdda bl3  blb3  pre_n tk_precharge
xpc4  vdda bl4  blb4  pre_n tk_precharge
xpc5  vdda bl5  blb5  pre_n tk_precharge
xpc6  vdda bl6  blb6  pre_n tk_precharge
xpc7  vdda bl7  blb7  pre_n tk_precharge
xpc8  vdda bl8  blb8  pre_n tk_precharge
xpc9  vdda bl9  blb9  pre_n tk_precharge
xpc10 vdda bl10 blb10 pre_n tk_precharge
xpc11 vdda bl11 blb11 pre_n tk_precharge
xpc12 vdda bl12 blb12 pre_n tk_precharge
xpc13 vdda bl13 blb13 pre_n tk_precharge
xpc14 vdda bl14 blb14 pre_n tk_precharge
xpc15 vdda bl15 blb15 pre_n tk_precharge

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* benches/meas_reset.py takes t_reset_ns from rst crossing vdd/2 upwards to
* the last moment any of the 32 storage nodes is above 50 mV.

.control
save vdd rst vddv vrep
+ xdut.x0_data  xdut.x0_datan  xdut.x1_data  xdut.x1_datan  xdut.x2_data  xdut.x2_datan
+ xdut.x3_data  xdut.x3_datan  xdut.x4_data  xdut.x4_datan  xdut.x5_data  xdut.x5_datan
+ xdut.x6_data  xdut.x6_datan  xdut.x7_data  xdut.x7_datan  xdut.x8_data  xdut.x8_datan
+ xdut.x9_data  xdut.x9_datan  xdut.x10_data xdut.x10_datan xdut.x11_data xdut.x11_datan
+ xdut.x12_data xdut.x12_datan xdut.x13_data xdut.x13_datan xdut.x14_data xdut.x14_datan
+ xdut.x15_data xdut.x15_datan
tran 0.1n 200n

* storage nodes by their flat names in the extracted netlist
let data0  = v(xdut.x0_data)
let datan0  = v(xdut.x0_datan)
let data1  = v(xdut.x1_data)
let datan1  = v(xdut.x1_datan)
let data2  = v(xdut.x2_data)
let datan2  = v(xdut.x2_datan)
let data3  = v(xdut.x3_data)
let datan3  = v(xdut.x3_datan)
let data4  = v(xdut.x4_data)
let datan4  = v(xdut.x4_datan)
let data5  = v(xdut.x5_data)
let datan5  = v(xdut.x5_datan)
let data6  = v(xdut.x6_data)
let datan6  = v(xdut.x6_datan)
let data7  = v(xdut.x7_data)
let datan7  = v(xdut.x7_datan)
let data8  = v(xdut.x8_data)
let datan8  = v(xdut.x8_datan)
let data9  = v(xdut.x9_data)
let datan9  = v(xdut.x9_datan)
let data10 = v(xdut.x10_data)
let datan10 = v(xdut.x10_datan)
let data11 = v(xdut.x11_data)
let datan11 = v(xdut.x11_datan)
let data12 = v(xdut.x12_data)
let datan12 = v(xdut.x12_datan)
let data13 = v(xdut.x13_data)
let datan13 = v(xdut.x13_datan)
let data14 = v(xdut.x14_data)
let datan14 = v(xdut.x14_datan)
let data15 = v(xdut.x15_data)
let datan15 = v(xdut.x15_datan)
set names = "vdd rst vddv vrep"
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set names = "$names data{$cell} datan{$cell}"
end
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.txt $names
.endc

.end
