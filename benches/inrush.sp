* ------------------------------------------------------------------------------
* inrush.sp   Row power-up peak current, two-phase against phase II alone
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* vrow meters the row's header alone. The bit lines are held by their
* precharge devices on a supply of their own.

vdd   vdd   0  {vdd}
vss   vss   0  0
vrow  vdda  0  {vdda}
vread vread 0  {vdda}

* ------------------------------------------------------------------------------
* Decode and phase II gate, as tk_drivers drives row 0
* ------------------------------------------------------------------------------
* hi rises into the row's nand2 at 5.9 ns, so selb falls at about 6 ns.
* ph2 rises at 30 ns in the two-phase run.

vhi   hi_src  0  pwl(0 0 5.8n 0 5.9n {vdd})
vph2  ph2_src 0  pwl(0 0 29.8n 0 29.9n {vdd})

xblo  vdd     vss vss vdd vdd lo    sky130_fd_sc_hd__buf_1
xbhi  hi_src  vss vss vdd vdd hi    sky130_fd_sc_hd__buf_1
xbph2 ph2_in  vss vss vdd vdd ph2   sky130_fd_sc_hd__buf_1

xsel  lo hi   vss vss vdd vdd selb  sky130_fd_sc_hd__nand2_1
xph2g ph2 hi  vss vss vdd vdd ph2g  sky130_fd_sc_hd__and2_1
xwl   vss vss vss vss vdd vdd wl    sky130_fd_sc_hd__and2_1

clo   lo    vss 11.2f   $ estimated wire load, 56 um along the row drivers
chi   hi    vss 11.2f   $ estimated wire load, 56 um along the row drivers
cph2  ph2   vss 2.8f    $ estimated wire load, 14 um to the four group gates
cph2g ph2g  vss 3.2f    $ estimated wire load, 16 um along four row drivers

* ------------------------------------------------------------------------------
* Row under test
* ------------------------------------------------------------------------------
* The link resistors set the run. Two-phase: supn1 from the driver and ph2
* from its source. Phase II alone: the row's supn1 held at vdd and ph2 high
* from the start. The control block swaps them with alter, so both runs hold
* the same mismatch instance.

rs1    supn1_drv supn1    1
rs1hi  supn1     vdd      1g
rph2   ph2_src   ph2_in   1
rph2hi ph2_in    vdd      1g

xhd  vdd vss selb ph2g supn1_drv supn2 rst tk_hdrdrv
xrow vdda vss supn1 supn2 rst wl vddv
+ bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 tk_row

* precharge on throughout
xpre0  vread bl0  blb0  vss tk_precharge
xpre1  vread bl1  blb1  vss tk_precharge
xpre2  vread bl2  blb2  vss tk_precharge
xpre3  vread bl3  blb3  vss tk_precharge
xpre4  vread bl4  blb4  vss tk_precharge
xpre5  vread bl5  blb5  vss tk_precharge
xpre6  vread bl6  blb6  vss tk_precharge
xpre7  vread bl7  blb7  vss tk_precharge
xpre8  vread bl8  blb8  vss tk_precharge
xpre9  vread bl9  blb9  vss tk_precharge
xpre10 vread bl10 blb10 vss tk_precharge
xpre11 vread bl11 blb11 vss tk_precharge
xpre12 vread bl12 blb12 vss tk_precharge
xpre13 vread bl13 blb13 vss tk_precharge
xpre14 vread bl14 blb14 vss tk_precharge
xpre15 vread bl15 blb15 vss tk_precharge

* ------------------------------------------------------------------------------
* Waveforms for benches/meas_inrush.py
* ------------------------------------------------------------------------------
* A gate edge can last as little as tens of picoseconds, so the step is held
* at 2 ps over the whole run.

.control
save vdd selb ph2g supn1 supn1_drv supn2 vddv i(vrow)
set wr_singlescale
set wr_vecnames
option numdgt=7

tran 2p 40n 0 2p
let irow = -i(vrow)
wrdata waves_two_phase.txt vdd selb ph2g supn1 supn2 vddv irow

alter rs1 = 1g
alter rs1hi = 1
alter rph2 = 1g
alter rph2hi = 1
tran 2p 40n 0 2p
let irow = -i(vrow)
wrdata waves_phase2.txt vdd selb ph2g supn1 supn2 vddv irow
.endc

.end
