* ------------------------------------------------------------------------------
* tk_readpath.spice   Precharge, column multiplexers and sense amplifiers
* ------------------------------------------------------------------------------

.subckt tk_readpath vdda vss pre_n sel_n0 sel_n1 sel_n2 sel_n3 sae
+ bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ q0 q1 q2 q3

* bit-line precharge, one per column
xpre0  vdda bl0 blb0 pre_n tk_precharge
xpre1  vdda bl1 blb1 pre_n tk_precharge
xpre2  vdda bl2 blb2 pre_n tk_precharge
xpre3  vdda bl3 blb3 pre_n tk_precharge
xpre4  vdda bl4 blb4 pre_n tk_precharge
xpre5  vdda bl5 blb5 pre_n tk_precharge
xpre6  vdda bl6 blb6 pre_n tk_precharge
xpre7  vdda bl7 blb7 pre_n tk_precharge
xpre8  vdda bl8 blb8 pre_n tk_precharge
xpre9  vdda bl9 blb9 pre_n tk_precharge
xpre10 vdda bl10 blb10 pre_n tk_precharge
xpre11 vdda bl11 blb11 pre_n tk_precharge
xpre12 vdda bl12 blb12 pre_n tk_precharge
xpre13 vdda bl13 blb13 pre_n tk_precharge
xpre14 vdda bl14 blb14 pre_n tk_precharge
xpre15 vdda bl15 blb15 pre_n tk_precharge

* column multiplexers and dl restore, sense amplifier j on columns 4j to 4j+3
xmux0 vdda bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 sel_n0 sel_n1 sel_n2 sel_n3 pre_n dl0 dlb0 tk_colmux
xmux1 vdda bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 sel_n0 sel_n1 sel_n2 sel_n3 pre_n dl1 dlb1 tk_colmux
xmux2 vdda bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 sel_n0 sel_n1 sel_n2 sel_n3 pre_n dl2 dlb2 tk_colmux
xmux3 vdda bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 sel_n0 sel_n1 sel_n2 sel_n3 pre_n dl3 dlb3 tk_colmux

* sense amplifiers
xsa0  vdda vss dl0 dlb0 sae q0 tk_sa
xsa1  vdda vss dl1 dlb1 sae q1 tk_sa
xsa2  vdda vss dl2 dlb2 sae q2 tk_sa
xsa3  vdda vss dl3 dlb3 sae q3 tk_sa

* estimated wire load, 0.2 fF/um; the cells carry the array part of each bit line
cpre   pre_n  vss 11.2f   $ estimated wire load, 56 um along 16 columns
csae   sae    vss 11.2f   $ estimated wire load, 56 um along 16 columns
csel0  sel_n0 vss 11.2f   $ estimated wire load, 56 um along 16 columns
csel1  sel_n1 vss 11.2f   $ estimated wire load, 56 um along 16 columns
csel2  sel_n2 vss 11.2f   $ estimated wire load, 56 um along 16 columns
csel3  sel_n3 vss 11.2f   $ estimated wire load, 56 um along 16 columns
cbl0   bl0    vss 0.8f    $ estimated wire load, 4 um through the precharge and mux strip
cblb0  blb0   vss 0.8f    $ estimated wire load, 4 um through the precharge and mux strip
cbl1   bl1    vss 0.8f    $ estimated wire load, 4 um through the precharge and mux strip
cblb1  blb1   vss 0.8f    $ estimated wire load, 4 um through the precharge and mux strip
cbl2   bl2    vss 0.8f    $ estimated wire load, 4 um through the precharge and mux strip
cblb2  blb2   vss 0.8f    $ estimated wire load, 4 um through the precharge and mux strip
cbl3   bl3    vss 0.8f    $ estimated wire load, 4 um through the precharge and mux strip
cblb3  blb3   vss 0.8f    $ estimated wire load, 4 um through the precharge and mux strip
cbl4   bl4    vss 0.8f    $ estimated wire load, 4 um through the precharge and mux strip
cblb4  blb4   vss 0.8f    $ estimated wire load, 4 um through the precharge and mux strip
cbl5   bl5    vss 0.8f    $ estimated wire load, 4 um through the precharge and mux strip
cblb5  blb5   vss 0.8f    $ estimated wire load, 4 um through the precharge and mux strip
cbl6   bl6    vss 0.8f    $ estimated wire load, 4 um through the precharge and mux strip
cblb6  blb6   vss 0.8f    $ estimated wire load, 4 um through the precharge and mux strip
cbl7   bl7    vss 0.8f    $ estimated wire load, 4 um through the precharge and mux strip
cblb7  blb7   vss 0.8f    $ estimated wire load, 4 um through the precharge and mux strip
cbl8   bl8    vss 0.8f    $ estimated wire load, 4 um through the precharge and mux strip
cblb8  blb8   vss 0.8f    $ estimated wire load, 4 um through the precharge and mux strip
cbl9   bl9    vss 0.8f    $ estimated wire load, 4 um through the precharge and mux strip
cblb9  blb9   vss 0.8f    $ estimated wire load, 4 um through the precharge and mux strip
cbl10  bl10   vss 0.8f    $ estimated wire load, 4 um through the precharge and mux strip
cblb10 blb10  vss 0.8f    $ estimated wire load, 4 um through the precharge and mux strip
cbl11  bl11   vss 0.8f    $ estimated wire load, 4 um through the precharge and mux strip
cblb11 blb11  vss 0.8f    $ estimated wire load, 4 um through the precharge and mux strip
cbl12  bl12   vss 0.8f    $ estimated wire load, 4 um through the precharge and mux strip
cblb12 blb12  vss 0.8f    $ estimated wire load, 4 um through the precharge and mux strip
cbl13  bl13   vss 0.8f    $ estimated wire load, 4 um through the precharge and mux strip
cblb13 blb13  vss 0.8f    $ estimated wire load, 4 um through the precharge and mux strip
cbl14  bl14   vss 0.8f    $ estimated wire load, 4 um through the precharge and mux strip
cblb14 blb14  vss 0.8f    $ estimated wire load, 4 um through the precharge and mux strip
cbl15  bl15   vss 0.8f    $ estimated wire load, 4 um through the precharge and mux strip
cblb15 blb15  vss 0.8f    $ estimated wire load, 4 um through the precharge and mux strip
cdl0   dl0    vss 2.8f    $ estimated wire load, 14 um across four columns
cdlb0  dlb0   vss 2.8f    $ estimated wire load, 14 um across four columns
cdl1   dl1    vss 2.8f    $ estimated wire load, 14 um across four columns
cdlb1  dlb1   vss 2.8f    $ estimated wire load, 14 um across four columns
cdl2   dl2    vss 2.8f    $ estimated wire load, 14 um across four columns
cdlb2  dlb2   vss 2.8f    $ estimated wire load, 14 um across four columns
cdl3   dl3    vss 2.8f    $ estimated wire load, 14 um across four columns
cdlb3  dlb3   vss 2.8f    $ estimated wire load, 14 um across four columns
cq0    q0     vss 4f      $ estimated wire load, 20 um to the sequencer
cq1    q1     vss 4f      $ estimated wire load, 20 um to the sequencer
cq2    q2     vss 4f      $ estimated wire load, 20 um to the sequencer
cq3    q3     vss 4f      $ estimated wire load, 20 um to the sequencer

.ends tk_readpath
