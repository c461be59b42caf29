* ------------------------------------------------------------------------------
* tk_drivers.spice   Row decode, phase latches, row and column drivers
* ------------------------------------------------------------------------------

.subckt tk_drivers vdd vss row0 row1 row2 row3 p1 wle col0 col1 col_en sae_in pre_in det_lo det_st
+ supn1_0 supn1_1 supn1_2 supn1_3 supn1_4 supn1_5 supn1_6 supn1_7 supn1_8 supn1_9 supn1_10 supn1_11 supn1_12 supn1_13 supn1_14 supn1_15
+ supn2_0 supn2_1 supn2_2 supn2_3 supn2_4 supn2_5 supn2_6 supn2_7 supn2_8 supn2_9 supn2_10 supn2_11 supn2_12 supn2_13 supn2_14 supn2_15
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ supn1_rep supn2_rep rst_rep pre_n sae sel_n0 sel_n1 sel_n2 sel_n3 rdy

* input buffers
xbp1       p1                         vss vss vdd vdd p1d        sky130_fd_sc_hd__buf_1   $ 27 fF; the row and the replica see the same edge
xbwle      wle                        vss vss vdd vdd wled       sky130_fd_sc_hd__buf_1
xirow0     row0                       vss vss vdd vdd rowb0      sky130_fd_sc_hd__inv_1
xirow1     row1                       vss vss vdd vdd rowb1      sky130_fd_sc_hd__inv_1
xirow2     row2                       vss vss vdd vdd rowb2      sky130_fd_sc_hd__inv_1
xirow3     row3                       vss vss vdd vdd rowb3      sky130_fd_sc_hd__inv_1
xip1       p1d                        vss vss vdd vdd selb_rep   sky130_fd_sc_hd__inv_1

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
xph2       det_lo ph2 p1d             vss vss vdd vdd ph2        sky130_fd_sc_hd__o21a_1

* phase II to the selected group of four rows only
xph2g0     ph2 hi0                    vss vss vdd vdd ph2g0      sky130_fd_sc_hd__and2_1
xph2g1     ph2 hi1                    vss vss vdd vdd ph2g1      sky130_fd_sc_hd__and2_1
xph2g2     ph2 hi2                    vss vss vdd vdd ph2g2      sky130_fd_sc_hd__and2_1
xph2g3     ph2 hi3                    vss vss vdd vdd ph2g3      sky130_fd_sc_hd__and2_1

* wordline enable latch: det_st, ph2 and the replica's supn2 sensed low
* The nor2 trips at 0.7 to 0.9 V, so wl_en waits until the replica's phase II device is well on.
xiph2      ph2                        vss vss vdd vdd ph2b       sky130_fd_sc_hd__inv_1
xs2lo      supn2_rep ph2b             vss vss vdd vdd s2low      sky130_fd_sc_hd__nor2_1
xwset      det_st s2low               vss vss vdd vdd wlset      sky130_fd_sc_hd__and2_1
xwlen      wlset wl_en p1d            vss vss vdd vdd wl_en      sky130_fd_sc_hd__o21a_1

* ready, and while p1 is low any detector still latched from the last
* evaluation, so the sequencer's handshake waits for both detectors to re-arm
* before it raises p1 again.
xrdy       det_lo selb_rep det_st selb_rep wl_en vss vss vdd vdd rdy sky130_fd_sc_hd__a221o_1

* wordline gate, to the selected group of four rows only
xwlg       wl_en wled                 vss vss vdd vdd wlg        sky130_fd_sc_hd__and2_1
xwhi0      hi0 wlg                    vss vss vdd vdd whi0       sky130_fd_sc_hd__and2_1
xwhi1      hi1 wlg                    vss vss vdd vdd whi1       sky130_fd_sc_hd__and2_1
xwhi2      hi2 wlg                    vss vss vdd vdd whi2       sky130_fd_sc_hd__and2_1
xwhi3      hi3 wlg                    vss vss vdd vdd whi3       sky130_fd_sc_hd__and2_1

* replica row, on p1 alone
xhd_rep    vdd vss selb_rep ph2 supn1_rep supn2_rep rst_rep tk_hdrdrv

* row select
xsel_0     lo0 hi0                    vss vss vdd vdd selb0      sky130_fd_sc_hd__nand2_1
xsel_1     lo1 hi0                    vss vss vdd vdd selb1      sky130_fd_sc_hd__nand2_1
xsel_2     lo2 hi0                    vss vss vdd vdd selb2      sky130_fd_sc_hd__nand2_1
xsel_3     lo3 hi0                    vss vss vdd vdd selb3      sky130_fd_sc_hd__nand2_1
xsel_4     lo0 hi1                    vss vss vdd vdd selb4      sky130_fd_sc_hd__nand2_1
xsel_5     lo1 hi1                    vss vss vdd vdd selb5      sky130_fd_sc_hd__nand2_1
xsel_6     lo2 hi1                    vss vss vdd vdd selb6      sky130_fd_sc_hd__nand2_1
xsel_7     lo3 hi1                    vss vss vdd vdd selb7      sky130_fd_sc_hd__nand2_1
xsel_8     lo0 hi2                    vss vss vdd vdd selb8      sky130_fd_sc_hd__nand2_1
xsel_9     lo1 hi2                    vss vss vdd vdd selb9      sky130_fd_sc_hd__nand2_1
xsel_10    lo2 hi2                    vss vss vdd vdd selb10     sky130_fd_sc_hd__nand2_1
xsel_11    lo3 hi2                    vss vss vdd vdd selb11     sky130_fd_sc_hd__nand2_1
xsel_12    lo0 hi3                    vss vss vdd vdd selb12     sky130_fd_sc_hd__nand2_1
xsel_13    lo1 hi3                    vss vss vdd vdd selb13     sky130_fd_sc_hd__nand2_1
xsel_14    lo2 hi3                    vss vss vdd vdd selb14     sky130_fd_sc_hd__nand2_1
xsel_15    lo3 hi3                    vss vss vdd vdd selb15     sky130_fd_sc_hd__nand2_1

* header drive
xhd_0      vdd vss selb0 ph2g0 supn1_0 supn2_0 rst0 tk_hdrdrv
xhd_1      vdd vss selb1 ph2g0 supn1_1 supn2_1 rst1 tk_hdrdrv
xhd_2      vdd vss selb2 ph2g0 supn1_2 supn2_2 rst2 tk_hdrdrv
xhd_3      vdd vss selb3 ph2g0 supn1_3 supn2_3 rst3 tk_hdrdrv
xhd_4      vdd vss selb4 ph2g1 supn1_4 supn2_4 rst4 tk_hdrdrv
xhd_5      vdd vss selb5 ph2g1 supn1_5 supn2_5 rst5 tk_hdrdrv
xhd_6      vdd vss selb6 ph2g1 supn1_6 supn2_6 rst6 tk_hdrdrv
xhd_7      vdd vss selb7 ph2g1 supn1_7 supn2_7 rst7 tk_hdrdrv
xhd_8      vdd vss selb8 ph2g2 supn1_8 supn2_8 rst8 tk_hdrdrv
xhd_9      vdd vss selb9 ph2g2 supn1_9 supn2_9 rst9 tk_hdrdrv
xhd_10     vdd vss selb10 ph2g2 supn1_10 supn2_10 rst10 tk_hdrdrv
xhd_11     vdd vss selb11 ph2g2 supn1_11 supn2_11 rst11 tk_hdrdrv
xhd_12     vdd vss selb12 ph2g3 supn1_12 supn2_12 rst12 tk_hdrdrv
xhd_13     vdd vss selb13 ph2g3 supn1_13 supn2_13 rst13 tk_hdrdrv
xhd_14     vdd vss selb14 ph2g3 supn1_14 supn2_14 rst14 tk_hdrdrv
xhd_15     vdd vss selb15 ph2g3 supn1_15 supn2_15 rst15 tk_hdrdrv

* wordlines
xwl_0      lo0 whi0                   vss vss vdd vdd wl0        sky130_fd_sc_hd__and2_1   $ 32 access gates and 56 um
xwl_1      lo1 whi0                   vss vss vdd vdd wl1        sky130_fd_sc_hd__and2_1   $ 32 access gates and 56 um
xwl_2      lo2 whi0                   vss vss vdd vdd wl2        sky130_fd_sc_hd__and2_1   $ 32 access gates and 56 um
xwl_3      lo3 whi0                   vss vss vdd vdd wl3        sky130_fd_sc_hd__and2_1   $ 32 access gates and 56 um
xwl_4      lo0 whi1                   vss vss vdd vdd wl4        sky130_fd_sc_hd__and2_1   $ 32 access gates and 56 um
xwl_5      lo1 whi1                   vss vss vdd vdd wl5        sky130_fd_sc_hd__and2_1   $ 32 access gates and 56 um
xwl_6      lo2 whi1                   vss vss vdd vdd wl6        sky130_fd_sc_hd__and2_1   $ 32 access gates and 56 um
xwl_7      lo3 whi1                   vss vss vdd vdd wl7        sky130_fd_sc_hd__and2_1   $ 32 access gates and 56 um
xwl_8      lo0 whi2                   vss vss vdd vdd wl8        sky130_fd_sc_hd__and2_1   $ 32 access gates and 56 um
xwl_9      lo1 whi2                   vss vss vdd vdd wl9        sky130_fd_sc_hd__and2_1   $ 32 access gates and 56 um
xwl_10     lo2 whi2                   vss vss vdd vdd wl10       sky130_fd_sc_hd__and2_1   $ 32 access gates and 56 um
xwl_11     lo3 whi2                   vss vss vdd vdd wl11       sky130_fd_sc_hd__and2_1   $ 32 access gates and 56 um
xwl_12     lo0 whi3                   vss vss vdd vdd wl12       sky130_fd_sc_hd__and2_1   $ 32 access gates and 56 um
xwl_13     lo1 whi3                   vss vss vdd vdd wl13       sky130_fd_sc_hd__and2_1   $ 32 access gates and 56 um
xwl_14     lo2 whi3                   vss vss vdd vdd wl14       sky130_fd_sc_hd__and2_1   $ 32 access gates and 56 um
xwl_15     lo3 whi3                   vss vss vdd vdd wl15       sky130_fd_sc_hd__and2_1   $ 32 access gates and 56 um

* column select, active low, only while col_en is high
xicol0     col0                       vss vss vdd vdd colb0      sky130_fd_sc_hd__inv_1
xicol1     col1                       vss vss vdd vdd colb1      sky130_fd_sc_hd__inv_1
xseln0     col_en colb1 colb0         vss vss vdd vdd sel_n0     sky130_fd_sc_hd__nand3_1   $ eight pass gates and 56 um
xseln1     col_en colb1 col0          vss vss vdd vdd sel_n1     sky130_fd_sc_hd__nand3_1   $ eight pass gates and 56 um
xseln2     col_en col1 colb0          vss vss vdd vdd sel_n2     sky130_fd_sc_hd__nand3_1   $ eight pass gates and 56 um
xseln3     col_en col1 col0           vss vss vdd vdd sel_n3     sky130_fd_sc_hd__nand3_1   $ eight pass gates and 56 um

* precharge and sense enable
xbpre      pre_in                     vss vss vdd vdd pre_n      sky130_fd_sc_hd__buf_1   $ 40 precharge gates and 56 um, restored over three cycles
xbsae      sae_in                     vss vss vdd vdd sae        sky130_fd_sc_hd__buf_1   $ four sense amplifiers and 56 um

* estimated wire load, 0.2 fF/um
cp1d   p1d   vss 11.2f   $ estimated wire load, 56 um along the decoder
cph2   ph2   vss 2.8f    $ estimated wire load, 14 um to the four group gates
cph2g0 ph2g0 vss 3.2f    $ estimated wire load, 16 um along four row drivers
cph2g1 ph2g1 vss 3.2f    $ estimated wire load, 16 um along four row drivers
cph2g2 ph2g2 vss 3.2f    $ estimated wire load, 16 um along four row drivers
cph2g3 ph2g3 vss 3.2f    $ estimated wire load, 16 um along four row drivers
cwlg   wlg   vss 2.8f    $ estimated wire load, 14 um to the four group gates
cwhi0  whi0  vss 3.2f    $ estimated wire load, 16 um along four row drivers
cwhi1  whi1  vss 3.2f    $ estimated wire load, 16 um along four row drivers
cwhi2  whi2  vss 3.2f    $ estimated wire load, 16 um along four row drivers
cwhi3  whi3  vss 3.2f    $ estimated wire load, 16 um along four row drivers
clo0   lo0   vss 11.2f   $ estimated wire load, 56 um along the row drivers
clo1   lo1   vss 11.2f   $ estimated wire load, 56 um along the row drivers
clo2   lo2   vss 11.2f   $ estimated wire load, 56 um along the row drivers
clo3   lo3   vss 11.2f   $ estimated wire load, 56 um along the row drivers
chi0   hi0   vss 11.2f   $ estimated wire load, 56 um along the row drivers
chi1   hi1   vss 11.2f   $ estimated wire load, 56 um along the row drivers
chi2   hi2   vss 11.2f   $ estimated wire load, 56 um along the row drivers
chi3   hi3   vss 11.2f   $ estimated wire load, 56 um along the row drivers

.ends tk_drivers
