* ------------------------------------------------------------------------------
* offset.sp   Input offset of tk_sa behind its multiplexer
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* One amplifier behind its own multiplexer
* ------------------------------------------------------------------------------
* Column 0 is selected and carries the differential input through 10 kOhm onto
* a bit-line load; the other columns sit at vdda.

.subckt offset_slice vdda vss inp inn sel_on sel_off pre_off sae q
rinp inp bl  10k
rinn inn blb 10k
cbl  bl  vss 7f
cblb blb vss 7f
xmux vdda bl blb vdda vdda vdda vdda vdda vdda sel_on sel_off sel_off sel_off pre_off dl dlb tk_colmux
xsa  vdda vss dl dlb sae q tk_sa
cq   q   vss 4f
.ends offset_slice

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
* The differential input ramps from -250 mV to +250 mV over 1200 ns about a
* common mode 0.2 V below vdda. sae fires for 1 ns every 4 ns, so the pair's
* drains settle between decisions as they do between reads.

vss   vss   0  0
vdda  vdda  0  {vdda}
vdd   vdd   0  {vdd}

vinp  inp   0  pwl(0 {vdda - 0.325} 20n {vdda - 0.325} 1220n {vdda - 0.075})
vinn  inn   0  pwl(0 {vdda - 0.075} 20n {vdda - 0.075} 1220n {vdda - 0.325})
vsae  sae_src 0 pulse(0 {vdd} 1n 100p 100p 0.9n 4n)

xbsae  sae_src vss vss vdd vdd sae       sky130_fd_sc_hd__buf_8
xbon   vss     vss vss vdd vdd sel_on    sky130_fd_sc_hd__buf_2
xboff  vdd     vss vss vdd vdd sel_off   sky130_fd_sc_hd__buf_2
xbpre  vdd     vss vss vdd vdd pre_off   sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Amplifiers
* ------------------------------------------------------------------------------

xs0   vdda vss inp inn sel_on sel_off pre_off sae q0   offset_slice
xs1   vdda vss inp inn sel_on sel_off pre_off sae q1   offset_slice
xs2   vdda vss inp inn sel_on sel_off pre_off sae q2   offset_slice
xs3   vdda vss inp inn sel_on sel_off pre_off sae q3   offset_slice
xs4   vdda vss inp inn sel_on sel_off pre_off sae q4   offset_slice
xs5   vdda vss inp inn sel_on sel_off pre_off sae q5   offset_slice
xs6   vdda vss inp inn sel_on sel_off pre_off sae q6   offset_slice
xs7   vdda vss inp inn sel_on sel_off pre_off sae q7   offset_slice
xs8   vdda vss inp inn sel_on sel_off pre_off sae q8   offset_slice
xs9   vdda vss inp inn sel_on sel_off pre_off sae q9   offset_slice
xs10  vdda vss inp inn sel_on sel_off pre_off sae q10  offset_slice
xs11  vdda vss inp inn sel_on sel_off pre_off sae q11  offset_slice
xs12  vdda vss inp inn sel_on sel_off pre_off sae q12  offset_slice
xs13  vdda vss inp inn sel_on sel_off pre_off sae q13  offset_slice
xs14  vdda vss inp inn sel_on sel_off pre_off sae q14  offset_slice
xs15  vdda vss inp inn sel_on sel_off pre_off sae q15  offset_slice
xs16  vdda vss inp inn sel_on sel_off pre_off sae q16  offset_slice
xs17  vdda vss inp inn sel_on sel_off pre_off sae q17  offset_slice
xs18  vdda vss inp inn sel_on sel_off pre_off sae q18  offset_slice
xs19  vdda vss inp inn sel_on sel_off pre_off sae q19  offset_slice
xs20  vdda vss inp inn sel_on sel_off pre_off sae q20  offset_slice
xs21  vdda vss inp inn sel_on sel_off pre_off sae q21  offset_slice
xs22  vdda vss inp inn sel_on sel_off pre_off sae q22  offset_slice
xs23  vdda vss inp inn sel_on sel_off pre_off sae q23  offset_slice
xs24  vdda vss inp inn sel_on sel_off pre_off sae q24  offset_slice
xs25  vdda vss inp inn sel_on sel_off pre_off sae q25  offset_slice
xs26  vdda vss inp inn sel_on sel_off pre_off sae q26  offset_slice
xs27  vdda vss inp inn sel_on sel_off pre_off sae q27  offset_slice
xs28  vdda vss inp inn sel_on sel_off pre_off sae q28  offset_slice
xs29  vdda vss inp inn sel_on sel_off pre_off sae q29  offset_slice
xs30  vdda vss inp inn sel_on sel_off pre_off sae q30  offset_slice
xs31  vdda vss inp inn sel_on sel_off pre_off sae q31  offset_slice

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* benches/meas_offset.py takes each amplifier's offset as the input difference
* at the sae rise that first gives q = 1.

.control
save vdd inp inn sae q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
tran 50p 1240n
let vd = v(inp) - v(inn)
set names = "vdd vd sae"
foreach amplifier 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  set names = "$names q{$amplifier}"
end
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.txt $names
.endc

.end
