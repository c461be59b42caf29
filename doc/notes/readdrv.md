# Read path and drivers: design notes

## 1. Design

Each column has two precharge PMOS and an equaliser (tk_precharge) at L = 0.35 um. There, pfet_01v8 leaks about 500 times less than at minimum length, and the cell still restores a fully discharged bit line in about 2 ns at ss. Four columns share one sense amplifier (tk_sa) through PMOS pass gates (tk_colmux). The amplifier is a StrongARM latch with an NMOS input pair (2/0.3 um), reset while sae is low, followed by a NAND SR latch that holds q between sae pulses. tk_readpath holds 16 precharge cells, 4 multiplexers and 4 amplifiers, with estimated wire loads.

tk_drivers is built from sky130_fd_sc_hd cells on vdd. The selected row and the replica use the same driver. rst is an and3 of the row's deselect and its own supn1 and supn2, so it rises only once both read high. supn1 is driven from a nor2 of rst and the deselect, so it falls only once rst reads low. supn2 is a kit inv_2 whose ground runs through an own long-channel NMOS foot (0.42/4 um), which slows the fall to about 2 ns and leaves the rise fast. ph2 and wl_en are set-only latches, each an o21a that feeds back on itself and is cleared by p1. wl_en is set only by det_st AND ph2 AND supn2_rep sensed low. The low sense is a nor2, which trips at 0.67 V (ss) to 0.87 V (ff).

## 2. Ports

The subcircuits have the following port lists.

| Cell | Ports |
|---|---|
| tk_precharge | vdda bl blb pre_n |
| tk_colmux | vdda bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 sel_n0 sel_n1 sel_n2 sel_n3 dl dlb |
| tk_sa | vdda vss inp inn sae q |
| tk_readpath | vdda vss pre_n sel_n0..3 sae bl0 blb0 .. bl15 blb15 q0..q3 |
| tk_drivers | vdd vss row0..3 p1 wle col0 col1 sae_in pre_in det_lo det_st supn1_0..15 supn2_0..15 rst0..15 wl0..15 supn1_rep supn2_rep rst_rep pre_n sae sel_n0..3 rdy |

## 3. First-cut figures

The figures below come from the schematic, using scratch benches run through signoff sim. The read bench precharges 16 columns from 0 V and opens a stand-in cell (0.42/0.15 access, 0.84/0.15 pulldown) on every column. It then reads the four column groups one cycle apart, so each amplifier reads 1, 0, 1, 0 or 0, 1, 0, 1. It also checks q while sae is high, after sae falls and just before the next read.

| Figure | tt | ss | ff | sf | fs | Run |
|---|---|---|---|---|---|---|
| Read errors (of 60 checks) | 0 | 0 | 0 | 0 | 0 | read, 2 samples each |
| Restore from 0 V to vdda - 50 mV (ns) | 1.36 to 1.38 | 1.99 to 2.06 | 1.07 to 1.08 | 2.01 to 2.08 | 1.12 to 1.13 | read, 2 samples |
| Split at dl at sense time (mV) | 777 to 820 | 540 to 584 | 1025 to 1066 | 515 to 558 | 1045 to 1087 | read, 2 samples |
| sae to q (ps) | 332 to 340 | 504 to 523 | 245 to 249 | 458 to 480 | 297 to 300 | read, 2 samples |

The offset was estimated at tt on 32 amplifiers in each of 2 mismatch samples. Each amplifier sat behind its own multiplexer and a 25 fF line fed through 10 kOhm. It was clocked every 2 ns while the differential input ramped from -40 mV to +40 mV over 600 ns, at a common mode 0.1 V below vdda. The offset is the input at the first 0-to-1 flip of q. Sigma was 10.7 mV and 13.1 mV (means -6.5 mV and -1.0 mV, largest magnitude 34 mV). That is about a quarter of a tenth of the smallest split at dl (515 mV, sf).

Idle leakage of tk_readpath at ff was taken from a transient from 200 ns to 400 ns. It ran with pre_n high, sae low, column 0 selected and bit lines starting at 0 V on a stand-in of 16 access drains. It was 1.27 nA against the 40 nA allocation (bench leak, ff).

The drivers bench drives every input through kit buffers and loads each row with 13.44/0.15 um of NMOS gate plus 11.2 fF on rst and on wl. supn1 carries a 0.42/2 PMOS gate plus 4 fF and supn2 a 2/0.35 PMOS gate plus 4 fF. The bench runs two evaluations (row 5, then row 10). In the second, det_st rises at 170 ns and det_lo at 190 ns. Times are in ps unless marked.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| rst at 10 % to supn1 at 90 %, falling, row / replica | 111 / 109 | 222 / 219 | 67 / 67 | 198 / 199 | 72 / 71 |
| supn1 at 90 % to rst at 10 %, rising, row / replica | 99 / 211 | 157 / 339 | 66 / 148 | 108 / 279 | 94 / 185 |
| supn2 at 90 % to rst at 10 %, rising, row / replica | 157 / 90 | 252 / 148 | 109 / 58 | 199 / 94 | 142 / 87 |
| supn2 fall 10-90 % (ns), row / replica | 2.00 / 2.31 | 2.15 / 2.48 | 2.02 / 2.34 | 1.69 / 1.97 | 2.42 / 2.80 |
| supn2 rise 10-90 %, row / replica | 85 / 100 | 127 / 148 | 78 / 90 | 129 / 152 | 71 / 84 |
| wl after wl_en | 388 | 604 | 310 | 528 | 341 |
| Second run: ph2 at (ns) | 190.31 | 190.45 | 190.27 | 190.42 | 190.27 |
| Second run: wl_en at (ns) | 191.60 | 192.56 | 191.37 | 192.13 | 191.50 |
| Second run: supn2_rep at wl_en (mV) | 560 | 302 | 706 | 279 | 776 |
| Second run: wl10 at (ns) | 191.99 | 193.16 | 191.68 | 192.65 | 191.84 |
| Unselected rows: lowest rst and supn (mV) | 1800 | 1620 | 1980 | 1620 | 1980 |
| Unselected rows: highest wl (mV) | 0.3 | 0.3 | 0.4 | 0.3 | 0.4 |

## 4. Design failures

Every sense amplifier drew 82 uA at ff in the first idle run. The output NAND latch is symmetric, and having never been fired, it sat at its metastable point with both nodes at vdda/2. The feedback PMOS on qi was made twice as wide as its twin to break the tie. The idle operating point now settles to one state.

After that fix each amplifier still leaked 77 nA at ff, 85 C. At L = 0.15 um, pfet_01v8 leaks 45 to 52 nA/um there for widths of 0.75 um and above (9 nA/um at 0.42 um), against 1 to 2.5 nA/um at 0.18 um. Every PMOS of the output latch and q inverter, which stand off vdda while idle, moved to L = 0.25 um. The whole read path then leaks 1.27 nA.

The supn2 fall is not a linear ramp. The foot leaves saturation as supn2 drops below about 1.2 V, so the lower half is an RC tail. The foot node's own capacitance also gives a fast first step of about 0.4 V, harmless since it stays above the PMOS threshold. With L = 5 um the fall was 2.5 to 2.9 ns at tt. L = 4 um gives 2.0 to 2.3 ns.

## 5. Open points

When the multiplexer moves to the next column, dl still holds the previous column's low level. It shares onto the new column's floating high line, which drops by about 0.3 V (1.49 V at tt), so the split at dl is 0.5 to 1.1 V rather than the full swing. Column changes that flip both col bits can briefly select two pairs. Leakage was measured with q = 0 held in every amplifier only. The supn2 loads assume the header sizes given above.
