* ------------------------------------------------------------------------------
* hyst.sp   Rising and falling thresholds of both detectors
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd    vdd   0  {vdd}
vss    vss   0  0
vdda   vdda  0  {vdda}

* ------------------------------------------------------------------------------
* Replica supply stand-in
* ------------------------------------------------------------------------------
* The input rests at 0 V for 50 ns so both detectors start armed, then climbs
* to VDDA at 0.5 mV/ns and returns at the same rate. The slow ramp keeps the
* dynamic lag of either detector under a few millivolts. The run covers the
* slowest ramp, at 1.98 V.

vin    in    0  pwl(0 0 50n 0 {50n + vdda * 2u} {vdda} {250n + vdda * 2u} {vdda} {250n + vdda * 4u} 0 {400n + vdda * 4u} 0)

* ------------------------------------------------------------------------------
* Detectors, each with one kit input as its load
* ------------------------------------------------------------------------------

xlo    vdda vss in lo tk_det_lo
xst    vdda vss in st tk_det_st
xblo   lo    vss vss vdd vdd lo_buf sky130_fd_sc_hd__buf_1
xbst   st    vss vss vdd vdd st_buf sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Waveforms for benches/meas_hyst.py
* ------------------------------------------------------------------------------

.control
save vdda in lo st
tran 1n 8.4u

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.txt vdda in lo st
.endc

.end
