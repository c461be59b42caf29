* ------------------------------------------------------------------------------
* tk_det_lo.spice   Decision detector that starts phase II
* ------------------------------------------------------------------------------

* Devices longer than 2 um are series fingers of equal length, numbered from
* drain to source, as they are drawn.

.subckt tk_det_lo vdda vss in out

* enable, low while the replica is in reset
xpi_1    idle    in     pi_1    vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak, so idle falls near the nfet threshold
xpi_2    pi_1    in     vdda    vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xni      idle    in     vss     vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ strong, so idle falls near the nfet threshold

* bias
* The enable switch sits on the drain side of the long source. Switched on
* its source side, the channel charge of the long device pulled nm below ground.
* nm is cleared while the replica is in reset. Left undriven from the trip, it
* started each power-up from the charge of the last trip, decayed for as long
* as the reset lasted, and tk_det_lo tripped 74 to 106 mV lower in every power-up
* after the first.
xpbs_1   bias    vss    pbs_1   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long, sets the master near 0.4 uA at ss
xpbs_2   pbs_1   vss    pbs_2   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbs_3   pbs_2   vss    pbs_3   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbs_4   pbs_3   vss    pbs_4   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbs_5   pbs_4   vss    pbs_5   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbs_6   pbs_5   vss    pbs_6   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbs_7   pbs_6   vss    pbs_7   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbs_8   pbs_7   vss    vdda    vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpen     nm      idle   bias    vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ enable
xnm      nm      nm     cut     vss    sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ mirror master, half the reference to save bias
xnclr    nm      idle    vss     vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clears nm in reset, so every power-up starts from 0 V
xna      g       nm     cut     vss    sky130_fd_pr__nfet_01v8 w=0.84 l=2    ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ reference leg, twice the master
xnb_1    sense   nm     nb_1    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ an eighth of the reference, little load on the replica
xnb_2    nb_1    nm     nb_2    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb_3    nb_2    nm     nb_3    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb_4    nb_3    nm     cut     vss    sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VDDA against the replica supply
* xpb has its well on vdda. With the well on in, the gate-to-well capacitance
* lifted g above vdda as the replica supply rose. xpsw keeps xngr from
* drawing current through xpa while the replica is in reset.
xpsw     top     idle   vdda    vdda   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ opens the reference in reset, drop about 2 mV
xpa_1    g       g      pa_1    vdda   sky130_fd_pr__pfet_01v8 w=1.26 l=1.75 ad=0.3654 as=0.3654 pd=3.1 ps=3.1     $ reference diode, large for matching, a ratio of 37 to xpb
xpa_2    pa_1    g      pa_2    vdda   sky130_fd_pr__pfet_01v8 w=1.26 l=1.75 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpa_3    pa_2    g      pa_3    vdda   sky130_fd_pr__pfet_01v8 w=1.26 l=1.75 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpa_4    pa_3    g      top     vdda   sky130_fd_pr__pfet_01v8 w=1.26 l=1.75 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpb      sense   g      in      vdda   sky130_fd_pr__pfet_01v8 w=6.72 l=1    ad=1.949 as=1.949 pd=14.02 ps=14.02   $ 37 times xpa in W/L, trips about 80 mV under vdda at ss
xngr     g       idle   vss     vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds g low in reset, so g settles from below

* latch, cut and re-arm
* There is no feedback device from sense to g. Pulling g down made xpb draw
* from vrep and sagged it by 40 to 140 mV at the trip, by an amount that
* spread widely over mismatch. xpk alone now latches the sense node.
xcut     cut     outb   vss     vss    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ removes every bias current once tripped
xpk      sense   outb   vdda    vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keeper, weaker than the re-arm device
xnr      sense   idle   vss     vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ re-arms while the replica is in reset

* re-arm pull-up
* Only a tripped detector can pull idle up hard, so the stack draws no crowbar
* while the replica supply ramps. The weak xpi alone left idle rising for
* about 10 ns in reset, longer with wiring.
xpr1     rearm   in     vdda    vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ on once the replica supply falls
xpr2     idle    outb   rearm   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ on only while tripped

* output
* The first inverter sees a slow sense edge. At minimum length its crowbar
* reached 66 uA at the trip, the largest peak of the two-phase power-up.
xp1      outb    sense  vdda    vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long, limits crowbar on the slow sense edge
xn1      outb    sense  vss     vss    sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long, limits crowbar on the slow sense edge
xp2      out     outb   vdda    vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ limits crowbar, drives one kit input
xn2      out     outb   vss     vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ limits crowbar, drives one kit input

.ends tk_det_lo
