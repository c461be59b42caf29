# Design notes: layout of tk_core

tk_core is drawn by one Magic Tcl script, layout/tk_core.tcl, from the kit's device generators (sky130_fd_pr__nfet_01v8 and pfet_01v8, one generator cell a transistor, no guard ring). `make layout` runs it in batch and writes build/layout/tk_core.gds. doc/plot_layout.py draws doc/tk_core_layout.png from that GDS.

## 1. Cell

The cell is 2.32 um wide and 5.06 um high (11.7 um²), against a plan of 3.5 um x 4 um. Its eight transistors stand in three rows on one gate pitch of 0.44 um. Within a row, neighbouring devices of equal width share a source or drain: their generator cells overlap there, contact on contact. The rows, from the bottom, are listed in the following table.

| Row | Contents |
|---|---|
| p tap | substrate tap along the row under the vss rail (metal1) |
| wl | wordline rail (metal1) on the access gate contacts |
| rst | reset rail (metal1) on one contact at the cell axis, where the two reset gates are joined in poly |
| access and reset | bl, xnm3, data, xnm2, vss, xnm5, datan, xnm4, blb in one diffusion |
| pulldown | data, xnm0, vss, xnm1, datan in one diffusion |
| gate contacts | inverter gate contacts outside the storage nodes, and the two cross-coupling wires |
| pull-up | data, xpm0, vddv, xpm1, datan in one diffusion, in the vddv n-well |
| n tap | n-well tap along the row under the vddv rail (metal1) |

Each storage node is one vertical strip of local interconnect through the three rows, labelled data or datan in the cell, so that the extracted netlist has x0_data to x15_datan where the schematic has x0.data to x15.datan. The pulldowns and reset devices share vss on the axis. That node is strapped on metal2 down to the tap row, and the bit lines run on metal2 over the outer sources of the access devices.

The cell is mirror-symmetric about its vertical axis: xpm1, xnm1, xnm5 and xnm4 are the mirror images of xpm0, xnm0, xnm2 and xnm3, with their contacts, strips and rail contacts. The two cross-coupling wires cannot be mirror images, because they cross. Both are metal1 in the gate-contact row and have the same length. data runs 0.18 um above the gate contacts to the right gate, and datan 0.18 um below them to the left gate, so one wire is the other turned half a turn about the cell centre. The data wire lies over the n-well and the datan wire over the substrate. The extracted wiring capacitance of a cell in the middle of the row is given in the following table (tk_core extraction, capacitance only).

| Node | Total wiring | To vddv | To vss | To rst | To the other node |
|---|---|---|---|---|---|
| data | 1.20 fF | 0.27 fF | 0.29 fF | 0.03 fF | 0.37 fF |
| datan | 1.18 fF | 0.20 fF | 0.32 fF | 0.05 fF | 0.37 fF |

The 0.07 fF more coupling of data to vddv pulls data up slightly while vddv rises. It is the one asymmetry of the drawn cell.

## 2. Floorplan

The 16 cells abut in one row at a 2.32 um pitch, with bit lines vertical on metal2 and the rails (vss, wl, rst, vddv) horizontal on metal1. A 1 um end cap at each end of the row continues both tap rows and holds a dummy poly line tied to vss. Dummy poly forms no device, so LVS is unaffected.

The header and both detectors stand at the right end, beyond the array's last column, in a main row of devices with their gate contacts below. Every source, drain and well tap of the main row rises on metal1 to a metal2 track of its net above the row, and every gate drops to a track below it. A device of 8 um or longer (long_gate in the script) is drawn in a second row above the upper tracks instead, with its gate contact on top and all its pins on tracks above it. These are the three 16 um bias devices, whose nets (the bias nodes, vss and vdda) are quiet, and tk_det_lo's 8 um mirror leg xnb, placed first in that row so that the pfet group after it keeps its taps within reach. rst leaves the row's rail on metal2 down to its track, and vddv and vss reach their tracks on metal1, beyond the end cap. The device groups are listed in the following table, in their order from the row end.

| Row | Group | Devices | Well or tap |
|---|---|---|---|
| main | nfet | header xn0 | p taps to vss |
| main | pfets | header xp1 and xp2, then the tk_det_lo pfets | one n-well at vdda, n taps to vdda |
| main | nfets | the tk_det_lo nfets, then the tk_det_st nfets | p taps to vss |
| main | pfets | the tk_det_st pfets | one n-well at vdda, n taps to vdda |
| second | pfets | tk_det_lo xpbs, tk_det_st xpbs1 and xpbs2 | one n-well at vdda, n taps to vdda |

The two detectors are placed as mirror images. Each has its output inverters, keeper and cut device at its own n-well edge, its reference and sense devices next, and its enable and mirror devices outermost, so the detectors meet at their mirror masters, which carry only bias nets. The header's three devices stand next to the row of cells, which keeps vddv, rst, supn1 and supn2 within 8 um of the end cap.

A tap stands at the start of each group, at least every 12 um and at the end of each row. The cells' n-well at vddv and the header and detector n-wells at vdda are separate, as the schematic's bodies are. The header and detector sizes and nets are kept in one table at the top of the script, and the script draws whatever that table holds: a changed width or length, or an added device, needs no other edit. The source and drain columns of a line may be swapped, because the source is drawn on the left. A device wider than 1.68 um is drawn as parallel copies of 1.68 um (xpb of tk_det_lo as four, xpb of tk_det_st as two), which LVS merges, and every other copy is turned round so that neighbouring copies face each other with sense or vrep.

## 3. Routing of the detectors

The inner nets g, sense, outb, idle and nm of each detector are treated as sensitive, and vddv, rst, supn1, supn2, det_lo, det_st and vrep as fast. vrep is fast because it is the replica supply, which ramps in phase I and falls in reset. Each side's tracks are packed left to right, sensitive nets first, so that they take the tracks nearest the devices and have the shortest risers, then fast nets, then the rest. A sensitive net never takes a track beside another sensitive net or a fast net over the same stretch (with 1 um to spare at the ends). The track between holds a quiet net, most often vss, vdda, a bias net or a cut net, or is left empty. Tracks are 0.2 um wide on a 0.46 um pitch, with 0.32 um pads at the vias, so neighbouring tracks are 0.26 um apart.

A net with pins on two sides (a drain above and a gate below, or a second-row device) is joined by one metal1 riser. The riser goes down from one of the net's own source or drain contacts through the row where it can, and otherwise over a long device or in a gap between groups, at least 0.5 um from every pin of another net. Risers of sensitive and fast nets stay at least 1 um apart, so no two of them run side by side. Because sensitive nets take the nearest tracks, their metal1 stubs cross few other tracks.

The source and drain columns of the device table are set so that g, sense, outb and idle face the middle of their detector. With that placement, the tracks of the inner nets of tk_det_lo are 5 um (outb) to 27 um (idle) long, against 24 um to 46 um before.

## 4. Ports

Every port is labelled on metal in the top cell, with the schematic's name, as listed in the following table.

| Port | Layer | Place |
|---|---|---|
| vss, vddv, rst, wl | metal1 | rails, at the left end |
| bl0 to bl15, blb0 to blb15 | metal2 | bit lines, at the bottom of each cell |
| vdda, vrep, det_lo, det_st | metal2 | upper tracks, at their left ends |
| supn1, supn2 | metal2 | lower tracks, at their left ends |

## 5. Area

The whole core is 133.8 um x 17.2 um, 2297 um² (tk_core.area_um2 of signoff, with the detectors of doc/notes/core.md section 3). It was 130.3 um x 14.4 um (1878 um²) before tk_det_lo's xnb went to 8 um and into the second row and its xpa to 1.26/7 um. The row of cells with its end caps is 39.1 um x 5.1 um (200 um²). The first layout, with the bias devices in the main row, was 183.2 um x 9.6 um (1755 um²), 142 um of it header and detectors. The second row and the free tracks between sensitive nets add 4.8 um of height, so the area grew by 7 % while the length fell by 53 um. The header and detectors stand beyond the array's last column, so their height does not add to the array's row pitch.

## 6. Wiring capacitance of the detectors

The extracted wiring capacitance (capacitance only, from `signoff extract signoff/tk_core.toml tk_core`) of the inner nets of both detectors, before and after the routing of section 3, is given in the following table. Both columns precede the detectors' last resize (doc/notes/core.md section 3). The total includes the capacitance to vss and the substrate.

| Net | Total before | Total after | Largest coupling before | Largest coupling to an inner or fast net after |
|---|---|---|---|---|
| tk_det_lo g | 22.95 fF | 12.23 fF | sense 5.34 fF | sense 1.46 fF |
| tk_det_lo sense | 30.02 fF | 11.91 fF | outb 6.51 fF | vrep 1.98 fF |
| tk_det_lo outb | 23.24 fF | 6.26 fF | sense 6.51 fF | sense 1.61 fF |
| tk_det_lo idle | 18.21 fF | 9.12 fF | sense 4.11 fF | g 1.07 fF |
| tk_det_st g | 14.79 fF | 9.43 fF | outb 3.60 fF | idle 1.28 fF |
| tk_det_st sense | 16.41 fF | 10.93 fF | outb 3.51 fF | outb 1.32 fF |
| tk_det_st outb | 14.91 fF | 6.60 fF | g 3.60 fF | sense 1.32 fF |
| tk_det_st idle | 18.65 fF | 9.22 fF | vrep 3.18 fF | g 1.28 fF |

What remains between the inner nets is mostly inside and beside the devices that join them (xpb from g to sense, xp1 and xpk between sense and outb, xngr and xnr between idle and g or sense), not on the tracks. The coupling of sense to det_lo fell from 4.43 fF to 0.09 fF, and of g to vrep from 3.82 fF to 0.76 fF.

## 7. Verification

`signoff run signoff/tk_core.toml -j 1` gave SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match of 212 devices and 91 nets, extraction, and the planted layout fault caught by LVS. The row core_reset, on the extracted netlist with two mismatch samples a corner, is given in the following table.

| Corner | Sample 1 | Sample 2 | Limit |
|---|---|---|---|
| tt | 0.155 ns | 0.162 ns | 5 ns |
| ss | 0.247 ns | 0.241 ns | 5 ns |
| ff | 0.119 ns | 0.119 ns | 5 ns |
| sf | 0.168 ns | 0.176 ns | 5 ns |
| fs | 0.151 ns | 0.146 ns | 5 ns |

The bench, benches/core.sp, holds tk_core alone. Its header is driven through tk_hdrdrv and its wordline through an and2b_4, as in tk_drivers, and vrep comes from a tk_replica on its own tk_hdrdrv. Phase II starts at a fixed time from a kit buffer rather than from the tk_det_lo latch, so that the figure depends on the row and not on the detector's trip. The bit lines carry tk_precharge, driven by a buf_4. The 15 other rows of the array are not on the bit lines. benches/meas_reset.py measures the figure.

The planted fault, tests/faults/tk_core_missing_contact.patch, leaves out the contact from the wordline rail to the access gates in every cell. DRC stays clean and LVS fails.

## 8. Extracted core in the macro

signoff/tyrkey.toml gives tk_core its layout key (capacitance only), and tk_array no longer carries row 0's estimated wire loads, so every bench that holds tk_core simulates its extracted netlist, with the replica, read path and drivers as schematic. Probes inside tk_core use the flat names of the extraction (xmac.xarr.xcore.x0_data for xmac.xarr.xcore.x0.data). The row and reset benches on the extracted core, with two mismatch samples (`signoff sim signoff/tyrkey.toml BENCH --corner CORNER`), gave the figures in the following table, for the first layout and for the layout described here. The schematic with row 0's estimated loads gave a 180 ns to 190 ns cycle at tt and 230 ns at worst at ss (README.md).

| Figure | tt, first layout | tt, this layout | ss, first layout | ss, this layout |
|---|---|---|---|---|
| row t_cycle_ns (at most 250) | 220 to 230 | 170 to 200 | 170 (order broken) | 250 to 270 |
| row in_order (at least 1) | 1 | 0 and 1 | 0 | 1 |
| row ph1_to_ph2_ns | 51.1 to 52.1 | 38.6 to 39.0 | -0.91 | 65.9 |
| row ph2_to_wl_ns | 37.0 to 40.3 | -0.48 and 26.3 | 32.0 to 32.4 | 52.7 to 64.5 |
| row decision_to_ph2_ns | 34.6 to 36.8 | 23.9 to 26.1 | -6.2 to -5.5 | 37.8 to 38.4 |
| row headroom_mv | 237 to 251 | 170 to 237 | 1622 to 1626 | 70 to 129 |
| row replica_unsplit (at most 0) | 0 | 0 | 16 | 0 |
| row split_dl_min_mv | 1021 to 1023 | 1015 to 1020 | 696 to 698 | 689 to 695 |
| row fj_per_bit | 380 to 381 | 342 to 346 | 283 to 284 | 267 to 270 |
| reset t_reset_ns (at most 5) | | | 0.248 to 0.249 | 0.223 to 0.236 |

With this layout, phase order holds at ss, because tk_det_lo re-arms 16.7 ns into the 30 ns reset. The row cycle at ss misses by up to 20 ns. Both detectors trip late there because the trip current is small. At ss, sense of tk_det_st rose at about 12 mV/ns after ph2, which is about 0.18 uA into some 15 fF (11 fF of it wiring), so the wordline came 53 ns to 64 ns after ph2 (25 ns to 34 ns on the schematic with estimated loads, row ss, 2 samples). At sf (row bench, 2 samples) phase order held, phase I to ph2 took 68.4 ns to 69.1 ns, and the cycle was 250.0 ns in both samples, at the limit (250.002 ns in sample 2 counts as a miss). The powerup bench at ss on the extracted core gave det_lo_headroom 69.9 mV to 126.7 mV (met) and decision_to_ph2 36.3 ns to 40.2 ns (missed by 0.2 ns in sample 1).

The re-arm still draws a pulse from the array supply: 57 uA at its peak, 8.2 ns into reset at tt (row tt sample 1, rerun by hand with probes and a 0.2 ns largest step), against 51 uA 14 ns into reset with the first layout. It is sharper because the re-arm is faster, and it falls in reset, outside the in-rush figure.

The phase-order miss at tt (sample 1, ph2_to_wl -0.48 ns) is a solver step, not the circuit. The wl_en latch output stepped from 0 V to 1.38 V within one 0.27 ns time step, while det_st, ph2 and so every input of its set path were low. The same deck, rerun by hand with a 0.2 ns largest time step, gave in_order 1, ph2_to_wl 24.3 ns and a 200 ns cycle.

The figures of this section precede the detectors' last redesign: the re-arm stack in both detectors, tk_det_lo without its feedback device, and rdy held high in reset while a detector is latched. With those, the row, reset and powerup benches on the extracted core give the figures of README.md section 1, doc/tables/row_mismatch.md and doc/tables/detector_mismatch.md.

## 9. Failures met

A poly contact 0.215 um from the pull-up diffusion failed licon.9 with psdm.5a, which asks 0.235 um from p diffusion. The gap between the pulldown and pull-up rows was widened from 0.6 um to 0.66 um.

The pfet generator draws its n-well 0.31 um beyond the diffusion at the gate ends, not 0.18 um, so the pulldowns were 0.29 um from the n-well (diff/tap.9 asks 0.34 um), and the cells' own n-well band left notches against the generator's (nwell.2a). The gap row of 0.66 um fixed the first, and the band now starts 0.31 um below the pull-up diffusion.

The n taps of the row ran to the ends of the n-well (diff/tap.10). They stop 0.2 um inside the end caps.

The header and detectors first had one tap a group, and the long devices put diffusion more than 15 um from a tap (LU.2 and LU.3 in Magic's rules). A tap now stands at least every 12 um.

LVS found vss and rst shorted after the tracks were packed. The via at the foot of the rst drop had a metal1 pad that landed on the vss rail. The drop and its track are both metal2, so that via was removed.

The first cell was 4.2 um x 4.6 um (19.3 um²), with two device columns a half and no shared diffusion. Its data wire crossed the pull-up row, which gave 1.68 fF of wiring on data and 1.56 fF on datan, with 0.51 fF and 0.25 fF to vddv. The cell was redrawn as three rows of shared diffusion, with both cross-coupling wires of equal length in the gate-contact row.

The dummy poly lines were first left floating, and each became a net of its own in the extracted netlist. They are now tied to vss.

The bench's probes of the storage nodes, written in a loop as `v(xdut.x{$cell}.data)`, were not renamed for the extracted netlist, where the node is xdut.x0_data, and the run stopped with "no such vector". The probes are now written out one by one.

When the detectors were redesigned, the drawn periphery no longer matched the schematic, and the simulated netlist lost the names data and datan as well (the run stopped with "no such vector data0"). Those names come from the LVS match, so a bench on tk_core runs only on a layout that matches. The device table was brought up to date.

With the first layout in the macro, the row bench at ss latched ph2 0.9 ns before phase I began, in both samples. The waveforms (row ss sample 1, probes of the extracted detectors) show that tk_det_lo did not re-arm within the 30 ns reset. Its idle node, pulled up by xpi (0.42/4) through 18 fF of wiring, reached 0.93 V only 20 ns into reset. xnr then took sense down against the keeper by 28 ns, and xp1 (0.42/1) raised outb, with 23 fF of wiring, past 0.9 V at 32 ns. det_lo fell 33 ns into reset, 3 ns after p1 rose, and the ph2 latch had already taken the old det_lo. The pulse of about 50 uA 12 ns to 14 ns into reset at tt is the same re-arm, while xnr fights the keeper and outb's inverter passes through its crowbar. At tt the re-arm ended 19 ns into reset, and phase I to ph2 took 51 to 52 ns because sense, with 30 fF of wiring, rose for about 22 ns before the trip. The routing of sections 2 and 3 halved the wiring of idle, sense and outb, and det_lo now falls 16.7 ns into reset at ss (sample 2).

vrep was first treated as a quiet net, and the sense track of tk_det_lo ran beside it for 30 um (4.6 fF to 5.9 fF). vrep is now a fast net.

The joining risers were first placed at the free place nearest the centre of each net. In the packed rows the nearest free places were gaps, so the risers of g, sense and outb stood 0.55 um apart in one gap, and outb's riser lay 20 um outside its detector. A riser may now go down from one of the net's own contacts, and risers of sensitive and fast nets stay 1 um apart.

A riser then landed 0.28 um from a via of its own net on the same track (via.2, Magic's via1 spacing). A riser now either stands on its own pin or at least 0.5 um from it.

An empty track on both sides of every sensitive net was tried. It changed the totals of section 6 by -1.1 fF to +0.2 fF and made the core 1.4 um taller, so it was not kept.

The reset bench's probes of row 0, written in a loop as `v(xmac.xarr.xcore.x{$cell}.data)`, found no vector under extraction ("no such vector data0"). The loop now names `x{$cell}_data`.
