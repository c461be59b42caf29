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
+ xdut.x0.data  xdut.x0.datan  xdut.x1.data  xdut.x1.datan  xdut.x2.data  xdut.x2.datan
+ xdut.x3.data  xdut.x3.datan  xdut.x4.data  xdut.x4.datan  xdut.x5.data  xdut.x5.datan
+ xdut.x6.data  xdut.x6.datan  xdut.x7.data  xdut.x7.datan  xdut.x8.data  xdut.x8.datan
+ xdut.x9.data  xdut.x9.datan  xdut.x10.data xdut.x10.datan xdut.x11.data xdut.x11.datan
+ xdut.x12.data xdut.x12.datan xdut.x13.data xdut.x13.datan xdut.x14.data xdut.x14.datan
+ xdut.x15.data xdut.x15.datan
tran 0.1n 200n

* storage nodes by literal name, which the extracted netlist renames
let data0  = v(xdut.x0.data)
let datan0  = v(xdut.x0.datan)
let data1  = v(xdut.x1.data)
let datan1  = v(xdut.x1.datan)
let data2  = v(xdut.x2.data)
let datan2  = v(xdut.x2.datan)
let data3  = v(xdut.x3.data)
let datan3  = v(xdut.x3.datan)
let data4  = v(xdut.x4.data)
let datan4  = v(xdut.x4.datan)
let data5  = v(xdut.x5.data)
let datan5  = v(xdut.x5.datan)
let data6  = v(xdut.x6.data)
let datan6  = v(xdut.x6.datan)
let data7  = v(xdut.x7.data)
let datan7  = v(xdut.x7.datan)
let data8  = v(xdut.x8.data)
let datan8  = v(xdut.x8.datan)
let data9  = v(xdut.x9.data)
let datan9  = v(xdut.x9.datan)
let data10 = v(xdut.x10.data)
let datan10 = v(xdut.x10.datan)
let data11 = v(xdut.x11.data)
let datan11 = v(xdut.x11.datan)
let data12 = v(xdut.x12.data)
let datan12 = v(xdut.x12.datan)
let data13 = v(xdut.x13.data)
let datan13 = v(xdut.x13.datan)
let data14 = v(xdut.x14.data)
let datan14 = v(xdut.x14.datan)
let data15 = v(xdut.x15.data)
let datan15 = v(xdut.x15.datan)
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
