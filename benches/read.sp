* ------------------------------------------------------------------------------
* read.sp   Column order, split and reads of row 0
* ------------------------------------------------------------------------------

.param program = 2
.include benches/macro_top.inc

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* The host starts a boot and the deck stops after its second evaluation of
* row 0. benches/meas_read.py checks that no two column selects overlap and
* that every select waits for the wordline to close, takes the split at dl at
* each sae rise, and compares every q with the cell it reads.

.control
save vdd p1 sae q0 q1 q2 q3 xmac.sel_n0 xmac.sel_n1 xmac.sel_n2 xmac.sel_n3 xmac.wl0
+ xmac.xrp.dl0 xmac.xrp.dlb0 xmac.xrp.dl1 xmac.xrp.dlb1 xmac.xrp.dl2 xmac.xrp.dlb2 xmac.xrp.dl3 xmac.xrp.dlb3
+ xmac.bl0 xmac.blb0 xmac.bl1 xmac.blb1 xmac.bl2 xmac.blb2 xmac.bl3 xmac.blb3
+ xmac.bl4 xmac.blb4 xmac.bl5 xmac.blb5 xmac.bl6 xmac.blb6 xmac.bl7 xmac.blb7
+ xmac.bl8 xmac.blb8 xmac.bl9 xmac.blb9 xmac.bl10 xmac.blb10 xmac.bl11 xmac.blb11
+ xmac.bl12 xmac.blb12 xmac.bl13 xmac.blb13 xmac.bl14 xmac.blb14 xmac.bl15 xmac.blb15
+ xmac.xarr.xcore.x0_data xmac.xarr.xcore.x0_datan xmac.xarr.xcore.x1_data xmac.xarr.xcore.x1_datan
+ xmac.xarr.xcore.x2_data xmac.xarr.xcore.x2_datan xmac.xarr.xcore.x3_data xmac.xarr.xcore.x3_datan
+ xmac.xarr.xcore.x4_data xmac.xarr.xcore.x4_datan xmac.xarr.xcore.x5_data xmac.xarr.xcore.x5_datan
+ xmac.xarr.xcore.x6_data xmac.xarr.xcore.x6_datan xmac.xarr.xcore.x7_data xmac.xarr.xcore.x7_datan
+ xmac.xarr.xcore.x8_data xmac.xarr.xcore.x8_datan xmac.xarr.xcore.x9_data xmac.xarr.xcore.x9_datan
+ xmac.xarr.xcore.x10_data xmac.xarr.xcore.x10_datan xmac.xarr.xcore.x11_data xmac.xarr.xcore.x11_datan
+ xmac.xarr.xcore.x12_data xmac.xarr.xcore.x12_datan xmac.xarr.xcore.x13_data xmac.xarr.xcore.x13_datan
+ xmac.xarr.xcore.x14_data xmac.xarr.xcore.x14_datan xmac.xarr.xcore.x15_data xmac.xarr.xcore.x15_datan
tran 1n 650n

* waveforms for benches/meas_read.py
let wl = v(xmac.wl0)
set names = "vdd p1 sae wl"
foreach select 0 1 2 3
  let sel{$select} = v(xmac.sel_n{$select})
  set names = "$names sel{$select}"
end
foreach amplifier 0 1 2 3
  let dl{$amplifier} = v(xmac.xrp.dl{$amplifier})
  let dlb{$amplifier} = v(xmac.xrp.dlb{$amplifier})
  set names = "$names q{$amplifier} dl{$amplifier} dlb{$amplifier}"
end
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bl{$cell} = v(xmac.bl{$cell})
  let blb{$cell} = v(xmac.blb{$cell})
  let data{$cell} = v(xmac.xarr.xcore.x{$cell}_data)
  let datan{$cell} = v(xmac.xarr.xcore.x{$cell}_datan)
  set names = "$names bl{$cell} blb{$cell} data{$cell} datan{$cell}"
end
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.txt $names
.endc

.end
