# Design notes: error model

The error model (model/puf.py) gives each cell a probability of powering up to one and turns it into the enrolment mask and the voted error. The model bench (model/model_bench.py) builds it at each corner and sample from simulations of the array's own cells, and the agree bench (model/agree_bench.py) compares its noiseless prediction with the transistors' power-up of the same 256 cells. The figures below come from the CI run of commit bd0086c on a clean clone (the model deck holds schematic cells, and the agree bench tk_core extracted from its compact layout), except where a run is named.

## 1. Method

A row powered up from reset decides on the phase I ramp, a few nanoseconds after p1 rises and some 20 ns before ph2. vddv climbs to about 0.9 V at tt before either node passes 0.3 V, so the pull-ups charge both nodes in a race while the pulldowns are still off. The decision point is taken from a transient of one row driven through tk_hdrdrv (model/powerup.sp): for each cell, the moment its split first exceeds 20 mV, with vddv and the common mode of Data and DataN at that moment, and the median over the 16 cells (model/decision.py). At tt this is vddv 0.82 V with both nodes at 0.16 V.

The 256 cells of the model deck are then held there, each node through a 0 V source. A second run of the same cells in the same order, which draws the same mismatch (both runs print six devices' draws, which must be equal), takes them through the reset release alone. Their rst and vddv follow the row transient's own waveforms from just before rst falls to 0.5 ns after it is off (or halfway from then to the race, where vddv rises sooner, as at fs), at a 0.01 ns step. As rst falls, each reset device pulls its node a few tens of millivolts below ground by the charge it gives up, and the two devices of a cell differ by their own mismatch, so the cell leaves reset with a split of a few millivolts (sigma 4.2 mV at tt). Both nodes then float until the pull-ups turn on, and the split waits for the race. In the row transient the split at the moment vddv reaches half the decision supply, regressed on the split at the end of the release over the row's 16 cells (each about its mean over the row, so that a drift every cell shares does not count), gives the carry w, 0.98 to 1.00 at tt. The equations are:

| Quantity | Equation | From |
|---|---|---|
| Offset current | dI = I(Data) - I(DataN) | DC point, nodes equal |
| Node transconductance | g = d(dI)/dV(Data) | DC point with Data 5 mV higher |
| DC offset | V_os = dI / g | |
| Release split | dV_rel = V(Data) - V(DataN) after the reset release | transient of the 256 cells on the row's rst and vddv |
| Carry | w = cov(s_race, s_rel) / var(s_rel) over the row's cells | row transient |
| Offset | V_eff = V_os + w dV_rel | |
| Noise | v_n = i_n / g, with i_n^2 the integral of the differential current noise | .noise of 16 cells, mean current noise |
| Noise band | B = 1 / (2 T_w), from 1/(2 x 48 us) | T_w: split from 20 to 100 mV in the transient |
| One | P(1) = Phi(V_eff / v_n) | |
| Enrolment, boot | K ~ Binomial(15, P(1)), dark for 2 <= K <= 13, one for K >= 8 | exact sums |

The split that the transistors' own power-up carries out of reset is uncorrelated with the DC offset (correlation -0.10 and 0.03 over the 256 cells of the two tt samples of the agree bench), because it comes from the reset devices, which carry no current at the decision point. It adds little to the spread (sigma 4.2 mV beside about 41 mV), but it decides the cells whose DC offset is within a few millivolts of zero.

The noise is an estimate. ngspice has no periodic noise, so the stationary .noise of the held cell is integrated over the band that a decision taken in T_w passes (about 550 MHz at tt), and the lower limit puts noise slower than one boot into the boot's offset instead. .noise runs on the default solver, because KLU breaks it. The mask is enrolled at tt on the run's own mismatch sample (same seed, same netlist order), which the model bench simulates beside its own corner.

## 2. Figures

The model bench at the five corners with 2 samples each gave the following.

| Corner | Masked (%) | Voted error (ppm) | Cross-corner error (%) | Offset sigma (mV) | Release split sigma (mV) | Carry | Noise, median (mV) | Decision vddv, common (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 5.8 to 8.3 | 69 to 86 | same corner | 41 to 44 | 4.2 to 4.3 | 0.98 to 1.00 | 2.2 | 0.82, 0.16 |
| ss | 5.2 to 7.0 | 49 to 72 | 0.004 to 0.019 | 45 to 51 | 3.6 to 3.7 | 1.03 to 1.05 | 1.8 to 1.9 | 0.97, 0.17 |
| sf | 4.3 to 7.4 | 50 to 70 | 0.007 to 0.020 | 47 to 54 | 4.5 to 4.6 | 1.04 to 1.06 | 1.9 to 2.0 | 1.12, 0.24 |
| ff | 6.4 to 9.4 | 60 to 102 | 0.019 to 0.086 | 38 to 41 | 5.0 | 0.97 to 0.99 | 2.5 to 2.7 | 0.62, 0.14 |
| fs | 6.8 to 9.2 | 73 to 94 | 0.012 to 0.023 | 36 to 39 | 4.0 to 4.1 | 1.02 to 1.04 | 2.4 to 2.5 | 0.51, 0.09 |

The offsets keep their sign between tt and the other corners for all but 0 to 4 cells in 256, because the pull-up mismatch sets the race at every corner, so the cross-corner error stays far under its 5 % stretch goal. The release split moves a few cells between corners, as its size follows the rst edge and the node capacitance of each corner, which is why the cross-corner error at ff rose from 0.015 % to 0.086 % with the release term.

## 3. Agreement with the transistors

The agree bench powers all 16 rows up at once through their own headers, timed by the replica and both detectors as in the macro (model/agree.sp), and reads every cell's Data and DataN. The array comes first in its netlist, as it now does in the whole-macro decks, so both draw the same cells: against a whole-macro run at tt of the same netlists (`signoff sim signoff/tyrkey.toml macro --corner tt`, which gave the same ones fraction as the CI run), the agree bench's power-up read 6 of 256 bits differently in each sample. A second ngspice run of the same deck, with forcing branches on every node, holds the cells at the model's points; both runs print the mismatch draws of six cell devices, which must be equal.

The agree bench's own forced points and release run on the same deck give the model's prediction for the same 256 cells: the release run holds every row's rst and vddv, through 1 mOhm, to the waveforms that the model bench applies to its own cells, and leaves the cell nodes free. In the CI run the sign of V_eff agrees with the transistors on 98.4 % of the cells in sample 1 and 96.9 % in sample 2, so model_agreement is met in both samples. The DC offset alone agrees on 96.9 % and 93.0 %. Before the header and detectors were redrawn, the same bench gave 98.4 and 95.3 % with the release term and 96.5 and 94.5 % without it (`signoff sim signoff/tyrkey.toml agree --corner tt` on the earlier layout); the DC offset alone was the first attempt, which missed in sample 2, and doc/tables/agree_points.md records it with its alternatives. The full-supply point (vddv at VDDA, nodes at VDDA/2) agrees on 55 to 58 %, and the static saddle (vddv at VDDA, each cell's nodes where its common-mode current vanishes) on 62 to 64 %. Those points weight the pulldowns, while the power-up is led by the pull-ups. Any point with the nodes under about 0.3 V agrees as well as the decision point.

The release split that the model takes from its forced waveforms follows the split that the transistors' own power-up carries at 22 ns (1 ns after rst falls) with a correlation of 0.95 in both samples of the CI run (0.96 and 0.97 on the earlier layout). On the earlier layout, weighting the power-up's own split by 0.5, 1, 1.5 and 2 instead of the model's (a check on the weight, not used by the model) gave 96.5, 97.3, 95.7 and 94.5 % in sample 2, so a weight near one is where the transistors put it. The cells that the model still missed there had DC offsets of -18 to +9 mV and release splits of the other sign; the transistors let the release split win more often than a weight of one does.

The transistor bitmap is itself known only to a few cells. The same instance reads 3 and 5 cells differently with 0.05 and 0.025 ns time steps in the CI run (5 and 8 on the earlier layout), which the bench prints as undecided_cells beside the agreement.

The runs share one set of tolerances, given in the following table. Every run takes ngspice's default reltol (1e-3), abstol (1 pA), vntol (1 uV) and chgtol (1e-14 C), and the [spice] options of signoff/tyrkey.toml (KLU and device bypass), except the .noise run, which takes the default solver.

| Run | Analysis | Step bound | Integration |
|---|---|---|---|
| Decision point (one row, model and agree benches) | tran to 40 ns | 0.05 ns | trapezoidal |
| Reset release (model cells, and the agree deck with rst and vddv held) | tran from reset, about 2 ns | 0.01 ns | Gear |
| Held cells (model bench) | dc, two points 5 mV apart | | |
| Forced points (agree bench) | tran, 2 ns a point, read over its last 0.5 ns | 0.05 ns | Gear |
| Power-ups (agree bench) | tran to 100 ns, twice | 0.05 ns and 0.025 ns | trapezoidal |
| Noise (model bench, 16 cells) | .noise, 1 kHz to 100 GHz, 10 points a decade | | default solver |

## 4. Failures met

- Forcing branches on every node of the whole array, left in the power-up at 1 TOhm, made a 40 ns power-up run for over 75 s against 30 s without them (one sample at tt, run by hand). A 121-point DC sweep of the whole array with the nodes held took over 15 minutes a run. The forced points now run in their own ngspice run as a transient from zero (uic), each held for 2 ns, in about a minute, with Gear integration, because trapezoidal steps ring at a node held through 1 mOhm.
- With a 0.2 ns time step, the reset release put splits of up to 68 mV on some cells, and sample 2 disagreed on 34 cells. With 0.05 ns the splits are 15 mV at most and the disagreement is 14 cells. The whole-macro benches run with a 1 ns step, so their bitmaps carry the same numerical uncertainty at the reset release. That is left for the CI-time work on those benches.
- The operating point of the agree power-up deck does not converge, with or without the forcing branches (gmin and source stepping fail at xarr.vddv2), and ngspice falls back to a pseudo-transient. The 20 ns of reset before p1 rises put the cells into reset whatever that fallback left. The cause has not been found.
- The planted DataN junction fault (tests/faults/datan_junction.patch) gives the pulldown's junction to the DataN access device in every schematic cell; the model does not see a capacitance, and model_agreement falls to 82.0 and 82.8 % in the CI run's fault check.
- The release split was first read 0.5 ns after the reset devices were off at every corner. At fs the row's supply reaches half the decision supply 0.45 ns after the reset devices are off (sample 1 of the CI run of 17e2fc7), so the model bench stopped there. The split is now read halfway to the race where the race comes sooner.
- The carry was first the slope of the race split on the release split through zero. With the planted DataN junction fault every cell drifted the same way in the race, and the slope came out negative in sample 1, which the model rejects. The carry is now taken about the row's means, so a shared drift is left to the offset, where it belongs.
- The forced points first ran with p1 low at the start, so the reset devices were on for the first ten points and sank about 100 uA from each node. p1 is now held high in that run.
