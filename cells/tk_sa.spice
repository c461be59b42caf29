* ------------------------------------------------------------------------------
* tk_sa.spice   StrongARM sense amplifier with NAND output latch
* ------------------------------------------------------------------------------

.subckt tk_sa vdda vss inp inn sae q

* tail and input pair
xtail tail  sae vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, a small sae load
xinp  midn  inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ offset sigma about 25 mV against a split near 1 V
xinn  midp  inn tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ as xinp

* cross-coupled latch; inp above inn pulls outn low
xlnn  outn outp midn vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum; the split at dl is 0.5 V or more
xlnp  outp outn midp vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as xlnn
xlpn  outn outp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xlpp  outp outn vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as xlpn

* reset while sae is low
* Only the outputs are reset. The pair's drains charge through the latch to a
* threshold below vdda, which saves two devices on sae and their charge.
xron  outn sae vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xrop  outp sae vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum

* NAND SR latch holds q while both outputs are reset high
* A symmetric latch can settle at its metastable point in an operating point and
* then draws crowbar current while idle. The shorter xsnp2 breaks the tie.
xsnp1 qi   outn vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ l=0.25 cuts idle off-current about 70x
xsnp2 qi   qbi  vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ shorter than xsbp2 to break the tie, with less gate than a wider one
xsnn1 qi   outn sn1  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xsnn2 sn1  qbi  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xsbp1 qbi  outp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as xsnp1
xsbp2 qbi  qi   vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as xsnp1
xsbn1 qbi  outp sb1  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xsbn2 sb1  qi   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum

* output inverter
xqp   q    qbi  vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ drives 4 fF of wire, long for leakage
xqn   q    qbi  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum

.ends tk_sa
