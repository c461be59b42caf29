* ------------------------------------------------------------------------------
* tk_drivers.spice   Row decode, phase latches, row and column drivers
* ------------------------------------------------------------------------------

.subckt tk_drivers vdd vss row0 row1 row2 row3 p1 wle col0 col1 sae_in pre_in det_lo det_st
+ supn1_0 supn1_1 supn1_2 supn1_3 supn1_4 supn1_5 supn1_6 supn1_7 supn1_8 supn1_9 supn1_10 supn1_11 supn1_12 supn1_13 supn1_14 supn1_15
+ supn2_0 supn2_1 supn2_2 supn2_3 supn2_4 supn2_5 supn2_6 supn2_7 supn2_8 supn2_9 supn2_10 supn2_11 supn2_12 supn2_13 supn2_14 supn2_15
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ supn1_rep supn2_rep rst_rep pre_n sae sel_n0 sel_n1 sel_n2 sel_n3 rdy

* input buffers
xbp1       p1                         vss vss vdd vdd p1d        sky130_fd_sc_hd__buf_2
xbwle      wle                        vss vss vdd vdd wled       sky130_fd_sc_hd__buf_1
xirow0     row0                       vss vss vdd vdd rowb0      sky130_fd_sc_hd__inv_1
xirow1     row1                       vss vss vdd vdd rowb1      sky130_fd_sc_hd__inv_1
xirow2     row2                       vss vss vdd vdd rowb2      sky130_fd_sc_hd__inv_1
xirow3     row3                       vss vss vdd vdd rowb3      sky130_fd_sc_hd__inv_1
xip1       p1d                        vss vss vdd vdd selb_rep   sky130_fd_sc_hd__inv_2

* row predecode, upper pair gated by p1
xlo0       rowb1 rowb0                vss vss vdd vdd lo0        sky130_fd_sc_hd__and2_1
xlo1       rowb1 row0                 vss vss vdd vdd lo1        sky130_fd_sc_hd__and2_1
xlo2       row1 rowb0                 vss vss vdd vdd lo2        sky130_fd_sc_hd__and2_1
xlo3       row1 row0                  vss vss vdd vdd lo3        sky130_fd_sc_hd__and2_1
xhi0       rowb3 rowb2 p1d            vss vss vdd vdd hi0        sky130_fd_sc_hd__and3_1
xhi1       rowb3 row2 p1d             vss vss vdd vdd hi1        sky130_fd_sc_hd__and3_1
xhi2       row3 rowb2 p1d             vss vss vdd vdd hi2        sky130_fd_sc_hd__and3_1
xhi3       row3 row2 p1d              vss vss vdd vdd hi3        sky130_fd_sc_hd__and3_1

* phase II latch: set by det_lo, cleared while p1 is low
xph2       det_lo ph2 p1d             vss vss vdd vdd ph2        sky130_fd_sc_hd__o21a_2

* wordline enable latch: det_st, ph2 and the replica's supn2 sensed low
* The nor2 trips at 0.7 to 0.9 V, so wl_en waits until the replica's phase II device is well on.
xiph2      ph2                        vss vss vdd vdd ph2b       sky130_fd_sc_hd__inv_1
xs2lo      supn2_rep ph2b             vss vss vdd vdd s2low      sky130_fd_sc_hd__nor2_1
xwset      det_st s2low               vss vss vdd vdd wlset      sky130_fd_sc_hd__and2_1
xwlen      wlset wl_en p1d            vss vss vdd vdd wl_en      sky130_fd_sc_hd__o21a_1
xrdy       wl_en                      vss vss vdd vdd rdy        sky130_fd_sc_hd__buf_2
xwlg       wl_en wled                 vss vss vdd vdd wlg        sky130_fd_sc_hd__and2_4

* Each row: rst falls first and go1 senses it low before supn1 falls. supn1 and supn2
* must both read high at the and3 before rst rises again. supn2 is pulled down
* through a long-channel foot (no kit cell limits its slew) and pulled up by the kit PMOS.

* replica row, on p1 alone
xrst_rep   selb_rep supn1_rep supn2_rep vss vss vdd vdd rst_rep    sky130_fd_sc_hd__and3_4   $ 32 reset gates and 56 um
xgo1_rep   rst_rep selb_rep           vss vss vdd vdd go1_rep    sky130_fd_sc_hd__nor2_1
xsupn1_rep go1_rep                    vss vss vdd vdd supn1_rep  sky130_fd_sc_hd__inv_2   $ fast rise for break-before-make
xgo2_rep   go1_rep ph2                vss vss vdd vdd go2_rep    sky130_fd_sc_hd__and2_1
xsupn2_rep go2_rep                    foot_rep vss vdd vdd supn2_rep  sky130_fd_sc_hd__inv_2   $ fast rise; fall set by the foot
xfoot_rep  foot_rep vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ slew-limited foot, about 2 ns supn2 fall at tt

* row 0
xsel_0     lo0 hi0                    vss vss vdd vdd selb0      sky130_fd_sc_hd__nand2_1
xrst_0     selb0 supn1_0 supn2_0      vss vss vdd vdd rst0       sky130_fd_sc_hd__and3_4   $ 32 reset gates and 56 um
xgo1_0     rst0 selb0                 vss vss vdd vdd go1_0      sky130_fd_sc_hd__nor2_1
xsupn1_0   go1_0                      vss vss vdd vdd supn1_0    sky130_fd_sc_hd__inv_2   $ fast rise for break-before-make
xgo2_0     go1_0 ph2                  vss vss vdd vdd go2_0      sky130_fd_sc_hd__and2_1
xsupn2_0   go2_0                      foot_0 vss vdd vdd supn2_0    sky130_fd_sc_hd__inv_2   $ fast rise; fall set by the foot
xfoot_0    foot_0 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ slew-limited foot, about 2 ns supn2 fall at tt
xwl_0      selb0 wlg                  vss vss vdd vdd wl0        sky130_fd_sc_hd__and2b_4   $ 32 access gates and 56 um

* row 1
xsel_1     lo1 hi0                    vss vss vdd vdd selb1      sky130_fd_sc_hd__nand2_1
xrst_1     selb1 supn1_1 supn2_1      vss vss vdd vdd rst1       sky130_fd_sc_hd__and3_4   $ 32 reset gates and 56 um
xgo1_1     rst1 selb1                 vss vss vdd vdd go1_1      sky130_fd_sc_hd__nor2_1
xsupn1_1   go1_1                      vss vss vdd vdd supn1_1    sky130_fd_sc_hd__inv_2   $ fast rise for break-before-make
xgo2_1     go1_1 ph2                  vss vss vdd vdd go2_1      sky130_fd_sc_hd__and2_1
xsupn2_1   go2_1                      foot_1 vss vdd vdd supn2_1    sky130_fd_sc_hd__inv_2   $ fast rise; fall set by the foot
xfoot_1    foot_1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ slew-limited foot, about 2 ns supn2 fall at tt
xwl_1      selb1 wlg                  vss vss vdd vdd wl1        sky130_fd_sc_hd__and2b_4   $ 32 access gates and 56 um

* row 2
xsel_2     lo2 hi0                    vss vss vdd vdd selb2      sky130_fd_sc_hd__nand2_1
xrst_2     selb2 supn1_2 supn2_2      vss vss vdd vdd rst2       sky130_fd_sc_hd__and3_4   $ 32 reset gates and 56 um
xgo1_2     rst2 selb2                 vss vss vdd vdd go1_2      sky130_fd_sc_hd__nor2_1
xsupn1_2   go1_2                      vss vss vdd vdd supn1_2    sky130_fd_sc_hd__inv_2   $ fast rise for break-before-make
xgo2_2     go1_2 ph2                  vss vss vdd vdd go2_2      sky130_fd_sc_hd__and2_1
xsupn2_2   go2_2                      foot_2 vss vdd vdd supn2_2    sky130_fd_sc_hd__inv_2   $ fast rise; fall set by the foot
xfoot_2    foot_2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ slew-limited foot, about 2 ns supn2 fall at tt
xwl_2      selb2 wlg                  vss vss vdd vdd wl2        sky130_fd_sc_hd__and2b_4   $ 32 access gates and 56 um

* row 3
xsel_3     lo3 hi0                    vss vss vdd vdd selb3      sky130_fd_sc_hd__nand2_1
xrst_3     selb3 supn1_3 supn2_3      vss vss vdd vdd rst3       sky130_fd_sc_hd__and3_4   $ 32 reset gates and 56 um
xgo1_3     rst3 selb3                 vss vss vdd vdd go1_3      sky130_fd_sc_hd__nor2_1
xsupn1_3   go1_3                      vss vss vdd vdd supn1_3    sky130_fd_sc_hd__inv_2   $ fast rise for break-before-make
xgo2_3     go1_3 ph2                  vss vss vdd vdd go2_3      sky130_fd_sc_hd__and2_1
xsupn2_3   go2_3                      foot_3 vss vdd vdd supn2_3    sky130_fd_sc_hd__inv_2   $ fast rise; fall set by the foot
xfoot_3    foot_3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ slew-limited foot, about 2 ns supn2 fall at tt
xwl_3      selb3 wlg                  vss vss vdd vdd wl3        sky130_fd_sc_hd__and2b_4   $ 32 access gates and 56 um

* row 4
xsel_4     lo0 hi1                    vss vss vdd vdd selb4      sky130_fd_sc_hd__nand2_1
xrst_4     selb4 supn1_4 supn2_4      vss vss vdd vdd rst4       sky130_fd_sc_hd__and3_4   $ 32 reset gates and 56 um
xgo1_4     rst4 selb4                 vss vss vdd vdd go1_4      sky130_fd_sc_hd__nor2_1
xsupn1_4   go1_4                      vss vss vdd vdd supn1_4    sky130_fd_sc_hd__inv_2   $ fast rise for break-before-make
xgo2_4     go1_4 ph2                  vss vss vdd vdd go2_4      sky130_fd_sc_hd__and2_1
xsupn2_4   go2_4                      foot_4 vss vdd vdd supn2_4    sky130_fd_sc_hd__inv_2   $ fast rise; fall set by the foot
xfoot_4    foot_4 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ slew-limited foot, about 2 ns supn2 fall at tt
xwl_4      selb4 wlg                  vss vss vdd vdd wl4        sky130_fd_sc_hd__and2b_4   $ 32 access gates and 56 um

* row 5
xsel_5     lo1 hi1                    vss vss vdd vdd selb5      sky130_fd_sc_hd__nand2_1
xrst_5     selb5 supn1_5 supn2_5      vss vss vdd vdd rst5       sky130_fd_sc_hd__and3_4   $ 32 reset gates and 56 um
xgo1_5     rst5 selb5                 vss vss vdd vdd go1_5      sky130_fd_sc_hd__nor2_1
xsupn1_5   go1_5                      vss vss vdd vdd supn1_5    sky130_fd_sc_hd__inv_2   $ fast rise for break-before-make
xgo2_5     go1_5 ph2                  vss vss vdd vdd go2_5      sky130_fd_sc_hd__and2_1
xsupn2_5   go2_5                      foot_5 vss vdd vdd supn2_5    sky130_fd_sc_hd__inv_2   $ fast rise; fall set by the foot
xfoot_5    foot_5 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ slew-limited foot, about 2 ns supn2 fall at tt
xwl_5      selb5 wlg                  vss vss vdd vdd wl5        sky130_fd_sc_hd__and2b_4   $ 32 access gates and 56 um

* row 6
xsel_6     lo2 hi1                    vss vss vdd vdd selb6      sky130_fd_sc_hd__nand2_1
xrst_6     selb6 supn1_6 supn2_6      vss vss vdd vdd rst6       sky130_fd_sc_hd__and3_4   $ 32 reset gates and 56 um
xgo1_6     rst6 selb6                 vss vss vdd vdd go1_6      sky130_fd_sc_hd__nor2_1
xsupn1_6   go1_6                      vss vss vdd vdd supn1_6    sky130_fd_sc_hd__inv_2   $ fast rise for break-before-make
xgo2_6     go1_6 ph2                  vss vss vdd vdd go2_6      sky130_fd_sc_hd__and2_1
xsupn2_6   go2_6                      foot_6 vss vdd vdd supn2_6    sky130_fd_sc_hd__inv_2   $ fast rise; fall set by the foot
xfoot_6    foot_6 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ slew-limited foot, about 2 ns supn2 fall at tt
xwl_6      selb6 wlg                  vss vss vdd vdd wl6        sky130_fd_sc_hd__and2b_4   $ 32 access gates and 56 um

* row 7
xsel_7     lo3 hi1                    vss vss vdd vdd selb7      sky130_fd_sc_hd__nand2_1
xrst_7     selb7 supn1_7 supn2_7      vss vss vdd vdd rst7       sky130_fd_sc_hd__and3_4   $ 32 reset gates and 56 um
xgo1_7     rst7 selb7                 vss vss vdd vdd go1_7      sky130_fd_sc_hd__nor2_1
xsupn1_7   go1_7                      vss vss vdd vdd supn1_7    sky130_fd_sc_hd__inv_2   $ fast rise for break-before-make
xgo2_7     go1_7 ph2                  vss vss vdd vdd go2_7      sky130_fd_sc_hd__and2_1
xsupn2_7   go2_7                      foot_7 vss vdd vdd supn2_7    sky130_fd_sc_hd__inv_2   $ fast rise; fall set by the foot
xfoot_7    foot_7 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ slew-limited foot, about 2 ns supn2 fall at tt
xwl_7      selb7 wlg                  vss vss vdd vdd wl7        sky130_fd_sc_hd__and2b_4   $ 32 access gates and 56 um

* row 8
xsel_8     lo0 hi2                    vss vss vdd vdd selb8      sky130_fd_sc_hd__nand2_1
xrst_8     selb8 supn1_8 supn2_8      vss vss vdd vdd rst8       sky130_fd_sc_hd__and3_4   $ 32 reset gates and 56 um
xgo1_8     rst8 selb8                 vss vss vdd vdd go1_8      sky130_fd_sc_hd__nor2_1
xsupn1_8   go1_8                      vss vss vdd vdd supn1_8    sky130_fd_sc_hd__inv_2   $ fast rise for break-before-make
xgo2_8     go1_8 ph2                  vss vss vdd vdd go2_8      sky130_fd_sc_hd__and2_1
xsupn2_8   go2_8                      foot_8 vss vdd vdd supn2_8    sky130_fd_sc_hd__inv_2   $ fast rise; fall set by the foot
xfoot_8    foot_8 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ slew-limited foot, about 2 ns supn2 fall at tt
xwl_8      selb8 wlg                  vss vss vdd vdd wl8        sky130_fd_sc_hd__and2b_4   $ 32 access gates and 56 um

* row 9
xsel_9     lo1 hi2                    vss vss vdd vdd selb9      sky130_fd_sc_hd__nand2_1
xrst_9     selb9 supn1_9 supn2_9      vss vss vdd vdd rst9       sky130_fd_sc_hd__and3_4   $ 32 reset gates and 56 um
xgo1_9     rst9 selb9                 vss vss vdd vdd go1_9      sky130_fd_sc_hd__nor2_1
xsupn1_9   go1_9                      vss vss vdd vdd supn1_9    sky130_fd_sc_hd__inv_2   $ fast rise for break-before-make
xgo2_9     go1_9 ph2                  vss vss vdd vdd go2_9      sky130_fd_sc_hd__and2_1
xsupn2_9   go2_9                      foot_9 vss vdd vdd supn2_9    sky130_fd_sc_hd__inv_2   $ fast rise; fall set by the foot
xfoot_9    foot_9 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ slew-limited foot, about 2 ns supn2 fall at tt
xwl_9      selb9 wlg                  vss vss vdd vdd wl9        sky130_fd_sc_hd__and2b_4   $ 32 access gates and 56 um

* row 10
xsel_10    lo2 hi2                    vss vss vdd vdd selb10     sky130_fd_sc_hd__nand2_1
xrst_10    selb10 supn1_10 supn2_10   vss vss vdd vdd rst10      sky130_fd_sc_hd__and3_4   $ 32 reset gates and 56 um
xgo1_10    rst10 selb10               vss vss vdd vdd go1_10     sky130_fd_sc_hd__nor2_1
xsupn1_10  go1_10                     vss vss vdd vdd supn1_10   sky130_fd_sc_hd__inv_2   $ fast rise for break-before-make
xgo2_10    go1_10 ph2                 vss vss vdd vdd go2_10     sky130_fd_sc_hd__and2_1
xsupn2_10  go2_10                     foot_10 vss vdd vdd supn2_10   sky130_fd_sc_hd__inv_2   $ fast rise; fall set by the foot
xfoot_10   foot_10 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ slew-limited foot, about 2 ns supn2 fall at tt
xwl_10     selb10 wlg                 vss vss vdd vdd wl10       sky130_fd_sc_hd__and2b_4   $ 32 access gates and 56 um

* row 11
xsel_11    lo3 hi2                    vss vss vdd vdd selb11     sky130_fd_sc_hd__nand2_1
xrst_11    selb11 supn1_11 supn2_11   vss vss vdd vdd rst11      sky130_fd_sc_hd__and3_4   $ 32 reset gates and 56 um
xgo1_11    rst11 selb11               vss vss vdd vdd go1_11     sky130_fd_sc_hd__nor2_1
xsupn1_11  go1_11                     vss vss vdd vdd supn1_11   sky130_fd_sc_hd__inv_2   $ fast rise for break-before-make
xgo2_11    go1_11 ph2                 vss vss vdd vdd go2_11     sky130_fd_sc_hd__and2_1
xsupn2_11  go2_11                     foot_11 vss vdd vdd supn2_11   sky130_fd_sc_hd__inv_2   $ fast rise; fall set by the foot
xfoot_11   foot_11 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ slew-limited foot, about 2 ns supn2 fall at tt
xwl_11     selb11 wlg                 vss vss vdd vdd wl11       sky130_fd_sc_hd__and2b_4   $ 32 access gates and 56 um

* row 12
xsel_12    lo0 hi3                    vss vss vdd vdd selb12     sky130_fd_sc_hd__nand2_1
xrst_12    selb12 supn1_12 supn2_12   vss vss vdd vdd rst12      sky130_fd_sc_hd__and3_4   $ 32 reset gates and 56 um
xgo1_12    rst12 selb12               vss vss vdd vdd go1_12     sky130_fd_sc_hd__nor2_1
xsupn1_12  go1_12                     vss vss vdd vdd supn1_12   sky130_fd_sc_hd__inv_2   $ fast rise for break-before-make
xgo2_12    go1_12 ph2                 vss vss vdd vdd go2_12     sky130_fd_sc_hd__and2_1
xsupn2_12  go2_12                     foot_12 vss vdd vdd supn2_12   sky130_fd_sc_hd__inv_2   $ fast rise; fall set by the foot
xfoot_12   foot_12 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ slew-limited foot, about 2 ns supn2 fall at tt
xwl_12     selb12 wlg                 vss vss vdd vdd wl12       sky130_fd_sc_hd__and2b_4   $ 32 access gates and 56 um

* row 13
xsel_13    lo1 hi3                    vss vss vdd vdd selb13     sky130_fd_sc_hd__nand2_1
xrst_13    selb13 supn1_13 supn2_13   vss vss vdd vdd rst13      sky130_fd_sc_hd__and3_4   $ 32 reset gates and 56 um
xgo1_13    rst13 selb13               vss vss vdd vdd go1_13     sky130_fd_sc_hd__nor2_1
xsupn1_13  go1_13                     vss vss vdd vdd supn1_13   sky130_fd_sc_hd__inv_2   $ fast rise for break-before-make
xgo2_13    go1_13 ph2                 vss vss vdd vdd go2_13     sky130_fd_sc_hd__and2_1
xsupn2_13  go2_13                     foot_13 vss vdd vdd supn2_13   sky130_fd_sc_hd__inv_2   $ fast rise; fall set by the foot
xfoot_13   foot_13 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ slew-limited foot, about 2 ns supn2 fall at tt
xwl_13     selb13 wlg                 vss vss vdd vdd wl13       sky130_fd_sc_hd__and2b_4   $ 32 access gates and 56 um

* row 14
xsel_14    lo2 hi3                    vss vss vdd vdd selb14     sky130_fd_sc_hd__nand2_1
xrst_14    selb14 supn1_14 supn2_14   vss vss vdd vdd rst14      sky130_fd_sc_hd__and3_4   $ 32 reset gates and 56 um
xgo1_14    rst14 selb14               vss vss vdd vdd go1_14     sky130_fd_sc_hd__nor2_1
xsupn1_14  go1_14                     vss vss vdd vdd supn1_14   sky130_fd_sc_hd__inv_2   $ fast rise for break-before-make
xgo2_14    go1_14 ph2                 vss vss vdd vdd go2_14     sky130_fd_sc_hd__and2_1
xsupn2_14  go2_14                     foot_14 vss vdd vdd supn2_14   sky130_fd_sc_hd__inv_2   $ fast rise; fall set by the foot
xfoot_14   foot_14 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ slew-limited foot, about 2 ns supn2 fall at tt
xwl_14     selb14 wlg                 vss vss vdd vdd wl14       sky130_fd_sc_hd__and2b_4   $ 32 access gates and 56 um

* row 15
xsel_15    lo3 hi3                    vss vss vdd vdd selb15     sky130_fd_sc_hd__nand2_1
xrst_15    selb15 supn1_15 supn2_15   vss vss vdd vdd rst15      sky130_fd_sc_hd__and3_4   $ 32 reset gates and 56 um
xgo1_15    rst15 selb15               vss vss vdd vdd go1_15     sky130_fd_sc_hd__nor2_1
xsupn1_15  go1_15                     vss vss vdd vdd supn1_15   sky130_fd_sc_hd__inv_2   $ fast rise for break-before-make
xgo2_15    go1_15 ph2                 vss vss vdd vdd go2_15     sky130_fd_sc_hd__and2_1
xsupn2_15  go2_15                     foot_15 vss vdd vdd supn2_15   sky130_fd_sc_hd__inv_2   $ fast rise; fall set by the foot
xfoot_15   foot_15 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ slew-limited foot, about 2 ns supn2 fall at tt
xwl_15     selb15 wlg                 vss vss vdd vdd wl15       sky130_fd_sc_hd__and2b_4   $ 32 access gates and 56 um

* column select, active low
xicol0     col0                       vss vss vdd vdd colb0      sky130_fd_sc_hd__inv_1
xicol1     col1                       vss vss vdd vdd colb1      sky130_fd_sc_hd__inv_1
xseln0     colb1 colb0                vss vss vdd vdd sel_n0     sky130_fd_sc_hd__nand2_2   $ eight pass gates and 56 um
xseln1     colb1 col0                 vss vss vdd vdd sel_n1     sky130_fd_sc_hd__nand2_2   $ eight pass gates and 56 um
xseln2     col1 colb0                 vss vss vdd vdd sel_n2     sky130_fd_sc_hd__nand2_2   $ eight pass gates and 56 um
xseln3     col1 col0                  vss vss vdd vdd sel_n3     sky130_fd_sc_hd__nand2_2   $ eight pass gates and 56 um

* precharge and sense enable
xbpre      pre_in                     vss vss vdd vdd pre_n      sky130_fd_sc_hd__buf_4   $ 48 precharge gates and 56 um
xbsae      sae_in                     vss vss vdd vdd sae        sky130_fd_sc_hd__buf_4   $ four sense amplifiers and 56 um

* estimated wire load, 0.2 fF/um
cp1d   p1d   vss 11.2f   $ estimated wire load, 56 um along the decoder
cph2   ph2   vss 11.2f   $ estimated wire load, 56 um along the row drivers
cwlg   wlg   vss 11.2f   $ estimated wire load, 56 um along the row drivers
clo0   lo0   vss 11.2f   $ estimated wire load, 56 um along the row drivers
clo1   lo1   vss 11.2f   $ estimated wire load, 56 um along the row drivers
clo2   lo2   vss 11.2f   $ estimated wire load, 56 um along the row drivers
clo3   lo3   vss 11.2f   $ estimated wire load, 56 um along the row drivers
chi0   hi0   vss 11.2f   $ estimated wire load, 56 um along the row drivers
chi1   hi1   vss 11.2f   $ estimated wire load, 56 um along the row drivers
chi2   hi2   vss 11.2f   $ estimated wire load, 56 um along the row drivers
chi3   hi3   vss 11.2f   $ estimated wire load, 56 um along the row drivers

.ends tk_drivers
