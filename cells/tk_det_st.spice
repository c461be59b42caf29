* ------------------------------------------------------------------------------
* tk_det_st.spice   Upper threshold detector that enables the wordline
* ------------------------------------------------------------------------------

* Devices longer than 2 um are series fingers of equal length, numbered from
* drain to source, as they are drawn.

.subckt tk_det_st vdda vss in out

* enable, low while the replica is in reset
xpi_1    idle    in     pi_1    vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak, so idle falls near the nfet threshold
xpi_2    pi_1    in     vdda    vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xni      idle    in     vss     vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ strong, so idle falls near the nfet threshold

* bias
* The enable switch sits on the drain side of the long source. Switched on
* its source side, the channel charge of the long device pulled nm below ground.
* nm is cleared while the replica is in reset. Left undriven from the trip, it
* started each power-up from the charge of the last trip, decayed for as long
* as the reset lasted, so a power-up after a long idle differed from one inside
* a run.
xpbs1_1  mid     vss    pbs1_1  vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long pair, sets the master near 0.2 uA at ss
xpbs1_2  pbs1_1  vss    pbs1_2  vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbs1_3  pbs1_2  vss    pbs1_3  vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbs1_4  pbs1_3  vss    pbs1_4  vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbs1_5  pbs1_4  vss    pbs1_5  vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbs1_6  pbs1_5  vss    pbs1_6  vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbs1_7  pbs1_6  vss    pbs1_7  vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbs1_8  pbs1_7  vss    vdda    vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbs2_1  bias    vss    pbs2_1  vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long pair, sets the master near 0.2 uA at ss
xpbs2_2  pbs2_1  vss    pbs2_2  vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbs2_3  pbs2_2  vss    pbs2_3  vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbs2_4  pbs2_3  vss    pbs2_4  vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbs2_5  pbs2_4  vss    pbs2_5  vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbs2_6  pbs2_5  vss    pbs2_6  vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbs2_7  pbs2_6  vss    pbs2_7  vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbs2_8  pbs2_7  vss    mid     vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpen     nm      idle   bias    vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ enable
xnm      nm      nm     cut     vss    sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ mirror master
xnclr    nm      idle    vss     vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clears nm in reset, so every power-up starts from 0 V
xna      g       nm     cut     vss    sky130_fd_pr__nfet_01v8 w=0.84 l=2    ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ reference leg, twice the master
xnb_1    sense   nm     nb_1    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ a quarter of the reference, trip above tk_det_lo
xnb_2    nb_1    nm     cut     vss    sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VDDA against the replica supply
* xpb has its well on vdda. With the well on in, the gate-to-well capacitance
* lifted g above vdda as the replica supply rose. xpsw keeps xngr from
* drawing current through xpa while the replica is in reset.
xpsw     top     idle   vdda    vdda   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ opens the reference in reset, drop about 2 mV
xpa      g       g      top     vdda   sky130_fd_pr__pfet_01v8 w=0.84 l=1    ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ reference diode, area for matching
xpb      sense   g      in      vdda   sky130_fd_pr__pfet_01v8 w=3.36 l=1    ad=0.9744 as=0.9744 pd=7.3 ps=7.3   $ four times xpa, trips closer to vdda than tk_det_lo
xngr     g       idle   vss     vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds g low in reset, so g settles from below
xnfb     g       sense  cut     vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ positive feedback once sense rises

* latch, cut and re-arm
xcut     cut     outb   vss     vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ removes every bias current once tripped
xpk      sense   outb   vdda    vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, weaker than the re-arm device
xnr      sense   idle   vss     vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ re-arms while the replica is in reset

* re-arm pull-up
* Only a tripped detector can pull idle up hard, so the stack draws no crowbar
* while the replica supply ramps.
xpr1     rearm   in     vdda    vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ on once the replica supply falls
xpr2     idle    outb   rearm   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ on only while tripped

* output
* The first inverter sees a slow sense edge. At minimum length its crowbar
* reached 66 uA at the trip, the largest peak of the two-phase power-up.
xp1      outb    sense  vdda    vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long, limits crowbar on the slow sense edge
xn1      outb    sense  vss     vss    sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long, limits crowbar on the slow sense edge
xp2      out     outb   vdda    vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ limits crowbar, drives one kit input
xn2      out     outb   vss     vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ limits crowbar, drives one kit input

.ends tk_det_st
