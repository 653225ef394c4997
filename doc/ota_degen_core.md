# ota_degen_core

ota_degen_core is the input stage of ota_degen: a flipped voltage follower on each side, with the degeneration between the two follower sources and the signal current mirrored out at a ratio of 3. The input stage study (doc/input_stage_study.md) chose the topology. The first sizes missed the block's offset row by a wide margin (DR-11), so the stage was re-sized against offset, HD3, supply current, headroom and the degeneration gate together. This note describes the re-sized cell. The sizes it was first drawn with are kept in study/input_stage/core_before.spice.

## Circuit

On each side the nfet_01v8 follower M1 carries a fixed current I_B from the pfet source IB. The feedback device M2 closes the follower's loop and sinks I_B plus the current through the degeneration, so the follower's source s1 tracks its gate and the loop holds the voltage across the degeneration to the input difference times the follower gain A_f. The degeneration is two series nfet_01v8_lvt devices in triode between s1a and s1b, their gates on vdeg. M3 shares M2's gate and source and copies M2's current to the output at k = 3, and a pfet load on each output supplies k I_B. The current leaving outp rises with v(inp), as the project's definition of Gm requires.

| port | role |
|---|---|
| inp, inn | inputs, common mode 0.9 V |
| outp, outn | output currents, held at 0.9 V by the bench or the CMFB |
| vdeg | gate of the degeneration devices, from the replica loop in ota_degen |
| vbp | gate of the follower sources and the loads, from a pfet diode carrying 4.6 uA with the follower source's size |
| vdd, vss | supply |

| device | type | W / L (um) | fingers | current at tt |
|---|---|---|---|---|
| xm1a, xm1b (follower) | nfet_01v8 | 160 / 1 | 80 | 4.6 uA |
| xiba, xibb (follower source) | pfet_01v8 | 6 / 9 | 3 | 4.6 uA |
| xm2a, xm2b (feedback) | nfet_01v8 | 4.4 / 3.55 | 2 | 4.6 uA |
| xdega, xdegb (degeneration) | nfet_01v8_lvt | 4.4 / 6 | 2 | signal only |
| xm3a, xm3b (output mirror) | nfet_01v8 | 13.2 / 3.55 | 6 | 13.9 uA |
| xloadp, xloadn (load) | pfet_01v8 | 12 / 6 | 6 | 13.9 uA |

## Sizing for offset

A threshold step in one device moves the input offset by a fixed sensitivity, and the kit draws each device's threshold on its own, so the offset variance is the sum over the devices of sensitivity times threshold sigma, squared. The sensitivities come from 1 mV in series with one gate at a time in the offset bench, and the sigmas from the kit's matching constants (sw_mm_vth0 over the square root of W L, with the nfet_01v8's own geometry factors). benches/offset_shares.tcl prints the table, and `make shares` runs it at tt, ss and ff for both sizes.

The sensitivities explain the choices:

- The follower's threshold appears at the input one for one. The follower is now nfet_01v8, whose matching constant is 3.356 mV um against 5.456 for nfet_01v8_lvt, with 160 um2 of gate. It runs in weak inversion at W/L 160, which puts its source near the old one at ss, 100 C, while its threshold tracks the feedback device's over process and temperature.
- A follower source's current error flows through M2 and is mirrored k times, and it also moves the follower's V_GS, so its sensitivity is its gm/ID times (k I_B / 2 Gm + 1 / (gm/ID of M1 A_f)). The sources and loads now run at a gm/ID near 5, long and narrow.
- A threshold difference between M2 and M3 of one side changes the mirror ratio, and the error is the whole output bias k I_B times the gm/ID of M2, over 2 Gm. The output bias is set by the signal (it must exceed the 10 uA peak), and M2's gm/ID is held near 11 by its headroom, so only area helps. But every square micron of M2 costs k + 1 of gate on d1, and the capacitance on d1 adds the dynamic part of HD3. For a fixed M2 mismatch that capacitance scales as k + 1 and the follower's gm as 1/k, so the ratio dropped from 6 to 3, and I_B rose from 2.5 to 4.6 uA to keep the output bias near 14 uA. M2 and M3 keep one L, because the mirror must stay linear over a current that swings by 70 % of its bias. In an exploratory run with M3 at half M2's length (not kept), the HD3 of the DC transfer at tt fell to -55 dB.
- The degeneration sits between two nodes that carry no DC current at the null, so its mismatch does not move the offset.

Shares of the offset variance, from `make shares` on 2026-12-25 (schematic, nominal models, 1 mV steps):

| device | sensitivity at tt, before / after | sigma_VT (mV), before / after | share before, tt / ss / ff | share after, tt / ss / ff |
|---|---|---|---|---|
| follower M1 (a and b) | 1.00 / 1.00 | 2.73 / 0.27 | 55.0 / 60.2 / 47.8 % | 9.0 / 11.4 / 6.8 % |
| follower source IB | 1.55 / 0.46 | 1.31 / 0.80 | 30.4 / 27.6 / 34.6 % | 16.4 / 17.8 / 15.2 % |
| feedback M2 | 0.81 / 0.75 | 1.52 / 0.88 | 11.0 / 9.2 / 13.2 % | 53.0 / 50.0 / 55.6 % |
| output mirror M3 | 0.83 / 0.77 | 0.56 / 0.49 | 1.6 / 1.4 / 1.8 % | 17.0 / 16.0 / 17.8 % |
| load | 1.00 / 0.29 | 0.53 / 0.69 | 2.0 / 1.6 / 2.6 % | 4.8 / 4.8 / 5.0 % |
| degeneration | 0 / 0 | 1.58 / 1.06 | 0 | 0 |
| hand sigma of the offset (mV) | | | 5.21 / 4.97 / 5.58 | 1.28 / 1.14 / 1.48 |

The before columns use the first sizes with their own bias (2.5 uA, follower source W 10 L 2 nf 5). tests/offset_methods.test holds the hand sum at tt to the sigma of the 40 samples that the core_offset row judges on the schematic: 1.282 mV against 1.397 mV when `tclsh tests/offset_methods.test` ran on 2026-12-25 (within the test's 25 %). tests/all.tcl prints a file's output only when a case fails, so CI does not show these figures.

## Hand calculation

study/input_stage/triode.sp, run by `make study` on 2026-12-25 at tt, gives for the W 4.4 L 6 nfet_01v8_lvt at a source of 0.34 V mu C_ox = 259 uA/V^2 and V_T = 0.514 V, and for the W 160 L 1 follower at 4.6 uA a gain A_f = 0.827 over the 100 mV input swing. core_bias reads the mirror ratio at tt as 3.09, above 3 because M2's drain sits near 0.34 V and M3's at 0.9 V.

- Gm = k A_f / R_deg, so R_deg = 3.09 x 0.827 / 100 uS = 25.6 kOhm, 12.8 kOhm a device.
- Degeneration gate. V_GS - V_T = 6 / (259e-6 x 4.4 x 12.8e3) = 0.412 V, so the gate sits at 0.336 + 0.514 + 0.412 = 1.262 V. The tuned gate on the schematic is 1.2556 V at tt.
- Follower current. The peak degeneration current is Gm v_pk / k = 3.3 uA, and I_B = 4.6 uA keeps M2 above 1.3 uA at the peak.
- Supply current. 2 x 4.6 uA + 2 x 3.09 x 4.6 uA = 37.6 uA; the loads carry 13.9 uA against the 14.2 uA that the mirrors sink, and the schematic draws 37.1 uA at tt.
- Offset. The hand sum above gives 3-sigma of 3.8 mV at tt.

## Results

The benches are benches/core_gm.sp, core_hd3.sp, core_bias.sp and core_margins.sp as before, and two new ones run over 40 fixed-seed mismatch samples:

- offset_core tunes vdeg to 100 uS, then searches the differential input for a differential output current below 1 pA by Newton steps on operating points. It prints vos_mv, and the output common-mode current at the null. It prints no vos_mv when either search fails.
- psrr_core puts a 1 V ac source in series with the cell's supply, with the bench's bias diode on that same rippled supply, and prints psrr_db, the Gm at 1 MHz over the differential output current per volt of ripple. A matched cell gives no differential ripple current, so that transconductance is floored at 1e-18 A/V.

The gm, hd3, idd and headroom figures come from `make core` on 2026-12-25, which runs `signoff sim` on the schematic and on the extracted RC netlist. The offset and PSRR figures come from `signoff run signoff/ota_degen.toml` (extracted) and from the same `signoff sim ... offset_core psrr_core --schematic` that `make core` runs (build/core/samples), both on 2026-12-25, 40 samples at each corner.

| figure | view | tt | ss | ff |
|---|---|---|---|---|
| Gm (uS) | schematic | 100.00 | 100.00 | 99.99 |
| | extracted | 100.00 | 100.00 | 100.00 |
| vdeg (V) | schematic | 1.2556 | 1.4803 | 1.0990 |
| | extracted | 1.2587 | 1.4860 | 1.1014 |
| HD3 (dB) | schematic | -59.7 | -61.0 | -57.1 |
| | extracted | -57.5 | -57.0 | -55.9 |
| idd (uA) | schematic | 37.08 | 37.18 | 36.94 |
| | extracted | 36.77 | 36.80 | 36.73 |
| output common-mode current (uA) | schematic | -0.52 | -0.43 | -0.64 |
| | extracted | -0.47 | -0.26 | -0.77 |
| least headroom of sources, mirrors and loads (V) | schematic | 0.504 | 0.268 | 0.733 |
| | extracted | 0.503 | 0.268 | 0.730 |
| follower M1 V_DS - V_dsat (V) | schematic | 0.211 | 0.141 | 0.280 |
| | extracted | 0.211 | 0.143 | 0.279 |
| feedback M2 V_DS - V_dsat (V) | schematic | 0.084 | 0.076 | 0.091 |
| | extracted | 0.081 | 0.071 | 0.090 |
| offset 3-sigma (mV), worst of mean +/- 3 sigma | schematic | 4.32 | 3.84 | 4.98 |
| | extracted | 3.95 | 3.51 | 4.57 |
| offset mean (mV) | extracted | -0.46 | -0.42 | -0.52 |
| offset sigma (mV) | schematic | 1.40 | 1.24 | 1.61 |
| | extracted | 1.16 | 1.03 | 1.35 |
| worst offset sample (mV) | extracted | -3.47 | -3.07 | -3.99 |
| least PSRR of 40 samples (dB) | schematic | 95.5 | 89.9 | 96.1 |
| | extracted | 61.0 | 61.1 | 60.7 |

signoff's 3sigma statistic on a row with a maximum only judges the mean plus 3 sigma, 3.52 mV at ff after extraction, and passes the mean minus 3 sigma, -4.57 mV, for being negative. The table gives the worse of the two, from spec/values.csv; the mean and sigma follow from the same pair, and the worst sample was read from the 40 sample logs of each corner by a one-off script that is not kept. The first sizes gave an offset 3-sigma of 16.5 mV at tt on the schematic (`signoff sim` with the same bench), with sigma 5.55 mV, and a least PSRR of 75.2 dB. `signoff run` holds the extracted figures to the stretch rows core_offset (at most 7 mV) and core_psrr (at least 40 dB).

After extraction the PSRR of every sample lies between 60.7 and 62.5 dB, while the schematic's samples spread from 90 to 141 dB. The extracted cell therefore has a fixed imbalance from supply ripple that mismatch hardly changes. The most likely source is the vdd wiring, which reaches the two sides' sources and loads over different lengths of metal. The mean offset of -0.46 mV after extraction has the same kind of cause. Both pass their rows, and the block's layout should feed vdd symmetrically.

## Old and new sizes at the study points

`make study` runs study/input_stage/core.sp on both netlists at the nine study points (results in build/study/input_stage/core_ota_degen_core and core_core_before_*). The bench is the study's, with the bias scaled for the resistor spread. HD3 at 100 kHz is set beside the HD3 of a 64-point DFT of the DC transfer, so the difference is what the cell's dynamics add. Headroom is the least V_DS - V_dsat of the sources, mirrors and loads, with the feedback device and the follower apart, at the input trough. Both runs are from 2026-12-25.

| point | Gm -3 dB (MHz) old / new | HD3 at 100 kHz old / new | HD3 of DC transfer old / new | vdeg (V) old / new | headroom old / new | M2 old / new | M1 old / new |
|---|---|---|---|---|---|---|---|
| tt | 12.4 / 20.8 | -63.3 / -59.7 | -66.7 / -61.8 | 1.300 / 1.256 | 0.692 / 0.504 | 0.098 / 0.084 | 0.202 / 0.211 |
| ss | 10.2 / 15.6 | -61.8 / -61.0 | -65.2 / -71.9 | 1.516 / 1.480 | 0.578 / 0.268 | 0.073 / 0.076 | 0.151 / 0.141 |
| ff | 15.1 / 28.9 | -63.0 / -57.1 | -65.0 / -57.7 | 1.154 / 1.099 | 0.736 / 0.733 | 0.122 / 0.091 | 0.253 / 0.280 |
| ss_cold | 14.7 / 27.4 | -55.4 / -53.2 | -55.6 / -53.4 | 1.152 / 1.117 | 0.614 / 0.372 | 0.074 / 0.060 | 0.336 / 0.343 |
| ff_hot | 10.5 / 16.3 | -54.2 / -55.6 | -54.7 / -57.5 | 1.500 / 1.441 | 0.581 / 0.280 | 0.124 / 0.109 | 0.069 / 0.079 |
| ss_rlow | 11.7 / 18.5 | -56.4 / -57.8 | -56.5 / -58.3 | 1.502 / 1.468 | 0.568 / 0.230 | 0.054 / 0.058 | 0.187 / 0.181 |
| tt_rhigh | 11.0 / 17.8 | -60.5 / -57.7 | -81.1 / -73.2 | 1.308 / 1.262 | 0.700 / 0.530 | 0.111 / 0.096 | 0.172 / 0.175 |
| ss_rhigh | 9.0 / 13.3 | -58.1 / -53.8 | -66.4 / -59.2 | 1.528 / 1.490 | 0.585 / 0.298 | 0.089 / 0.091 | 0.116 / 0.100 |
| ff_rhigh | 13.4 / 24.8 | -61.8 / -57.1 | -76.1 / -60.4 | 1.160 / 1.104 | 0.742 / 0.739 | 0.132 / 0.101 | 0.226 / 0.249 |

idd at the nine points is 36.8 to 37.2 uA, 43.7 uA at ss_rlow and 32.2 to 32.4 uA at the high sheet resistance (old: 35.8 to 35.9, 42.3 and 31.2 to 31.3 uA).

## What the repair cost

- Supply current rose from 35.9 to 37.1 uA at tt and from 42.3 to 43.7 uA at ss_rlow, against the stage's 44 uA ceiling at low sheet resistance.
- HD3 lost margin at most points: the worst study point is now ss_cold at -53.2 dB (mirror, M2's headroom at -40 C) and ss_rhigh at -53.8 dB, against -54.2 dB at ff_hot before. The HD3 of the DC transfer at tt fell from -66.7 to -61.8 dB; the runs do not separate the causes.
- The headroom of the sources and loads fell from 0.578 to 0.268 V at ss (0.230 V at ss_rlow), as they now run at a gm/ID near 5.
- The area grew from 3396.5 to 3849.7 um2, mostly in the follower pair.
- The Gm bandwidth rose (12.4 to 20.8 MHz at tt), since the d1 node carries less gate than before for a better-matched mirror.
- The degeneration gate for 100 uS fell by 36 mV at ss on the schematic, from the wider degeneration (W 4.4 in two fingers for a ratio of 3). It still leaves no room for 115 uS at ss; the tuning scheme is the next study (study:tuning_scheme in signoff/pending).

## Layout

layout/ota_degen_core.tcl reads the cell's netlist and draws it in Magic with the kit's device generators. The follower pair is a common-centroid array (ABBA over BAAB) with a dummy at each end of each row, inside a p-tap guard ring on vss, now 20 fingers a slot. M2 and M3 of each side are one array of 8 fingers with M2's two fingers at its ends and M3's six between them, so both centroids fall at the middle of the array; the two sides' arrays are translated copies, not mirror images, so a gradient moves both sides' ratios alike. The degeneration pair shares one diffusion at its middle node. The follower sources and the loads are each one interdigitated array with the drains alternating, and the pfet row now ends over the nfet row instead of starting at it. The drawn area is 3849.7 um2 (signoff's figure ota_degen_core.area_um2), against the block's 20,000 um2. Finger widths of 2.2 um on M2, M3 and the degeneration are flagged by the generator as not the tabled 2 um.

checks/guard_ring.py finds the follower pair by the gates on inp and inn and passes with all 160 gates inside the ring (`make guard` on 2026-12-25). checks/original.py found no kit cell equal to the cell (`make original` on 2026-12-25). `signoff run` passes drc, lvs and pex on the cell and catches the planted guard_ring_removed fault.

## Second methods

tests/core_methods.test runs core_gm and core_hd3 at tt on the schematic against a DC sweep of the same cell at the tuned gate (tests/cases/core/transfer.sp): the .ac Gm must lie within 2 % of the DC slope (100.001 against 100.042 uS when `tclsh tests/core_methods.test` ran on 2026-12-25) and the FFT HD3 of the bench slowed to 1 kHz within 1 dB of an odd fit of the DC transfer (-61.79 against -61.82 dB). The transfer deck used to carry a default gate of its own, which overrode the tuned gate passed by the test; the old cell tuned to 1.300 V, so the comparison agreed by chance. The default is gone, and a test checks that the deck fails without the gate.

tests/offset_methods.test holds:

- the hand sum of the gate steps against the sigma of the 40 schematic samples at tt, within 25 %;
- the null search on a cell whose follower gate sits 5 mV high, which must give -5 mV within 2 %, and -i_o(0)/Gm against the null within 3 %;
- the .ac ripple transconductance of psrr_core against a transient with 10 mV of ripple at 1 MHz (tests/cases/core/ripple.sp), within 10 %, on a cell made unequal by a 20 mV step in one follower source's gate (2.496 against 2.506 nA/V in a one-off run of the same two decks before the test was written);
- psrr_db against 20 log10 of Gm over the ripple transconductance.

## Weaknesses

- M2 is again the tightest device: 0.058 V above V_dsat at ss_rlow and 0.060 V at ss_cold, where the mirror sets HD3 at -53.2 dB.
- M2 and M3 make up 70 % of the offset variance, and a further cut needs more gate on d1, which adds the dynamic part of HD3. On ss_rhigh the 100 kHz HD3 is 5.4 dB worse than the DC transfer's.
- Every extracted sample has a PSRR near 61 dB and the extracted offset has a mean of -0.46 mV, both from the layout, not from mismatch (see Results).
- The loads are shorter than the follower sources at the same W/L, so the load-to-source ratio moves a few percent over the corners, and the outputs take 0.26 to 0.77 uA of common-mode current, which the CMFB must absorb.
- The extracted samples give a smaller sigma than the schematic's (1.16 against 1.40 mV at tt). After extraction each finger is a device of its own with its own threshold draw, so the same seeds give other values; both are one draw of 40.
- signoff judges only the upper side of the offset's mean +/- 3 sigma, so a large negative mean would pass core_offset, and the block's offset row will have the same blind side. signoff's spec/values.csv keeps both sides, and the table in this note takes the worse.
- The hand sum steps the cell's devices only. The samples also draw the bench's bias diode, whose threshold moves both sides alike, so it is left out of the sum and not measured.
- The cell is a strip of about 205 um by 19 um.
- ngspice leaves out the xhigh_po temperature coefficients, as before, so the study's bias points are flat over temperature.
