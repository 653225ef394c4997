# ota_degen_core

ota_degen_core is the input stage of ota_degen: a flipped voltage follower on each side, with the degeneration between the two follower sources and the signal current mirrored out at a ratio of 3. The input stage study (doc/input_stage_study.md) chose the topology. The first sizes missed the block's offset row by a wide margin (DR-11), so the stage was re-sized against offset, HD3, supply current, headroom and the degeneration gate together. The tuning study (doc/tuning_study.md) then replaced the degeneration by four native thick-oxide devices, so that the gate has room at every point (DR-12). Since then the netlist, designs/ota_degen/ota_degen_core.spice, is written by the sizer (`fs::size ota -topology degen` on the user's request, Sizer note, section "Sizing the drawn stage"), whose rules gave the drawn cell back except for M2 and M3, now in whole 2 um fingers (see "Re-size by the sizer"). This note describes the cell as it now stands. The sizes it was first drawn with are kept in study/input_stage/core_before.spice, and the cell as drawn before the sizer wrote it in tests/cases/fvfsize/drawn.spice.

## Circuit

On each side the nfet_01v8 follower M1 carries a fixed current I_B from the pfet source IB. The feedback device M2 closes the follower's loop and sinks I_B plus the current through the degeneration, so the follower's source s1 tracks its gate and the loop holds the voltage across the degeneration to the input difference times the follower gain A_f. The degeneration is four series nfet_03v3_nvt devices in triode between s1a and s1b, their gates on vdeg. M3 shares M2's gate and source and copies M2's current to the output at k = 3, and a pfet load on each output supplies k I_B. The current leaving outp rises with v(inp), as the project's definition of Gm requires.

| port | role |
|---|---|
| inp, inn | inputs, common mode 0.9 V |
| outp, outn | output currents, held at 0.9 V by the bench or the CMFB |
| vdeg | gate of the degeneration devices, from the replica loop in ota_degen |
| vbp | gate of the follower sources and the loads, from a pfet diode with the follower source's size carrying 4.6 uA. The stage's figures hold at that current. At a given Gm, HD3 falls steeply with less current, most at ff, 100 C, 1.62 V, so the block's bias must not let I_B fall relative to Gm. |
| vdd, vss | supply |

| device | type | W / L (um) | fingers | current at tt |
|---|---|---|---|---|
| xm1a, xm1b (follower) | nfet_01v8 | 160 / 1 | 80 | 4.6 uA |
| xiba, xibb (follower source) | pfet_01v8 | 6 / 9 | 3 | 4.6 uA |
| xm2a, xm2b (feedback) | nfet_01v8 | 4 / 3.55 | 2 | 4.6 uA |
| xdega1, xdega2, xdegb2, xdegb1 (degeneration) | nfet_03v3_nvt | 1.8 / 0.9 | 1 | signal only |
| xm3a, xm3b (output mirror) | nfet_01v8 | 12 / 3.55 | 6 | 13.9 uA |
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
| degeneration | 0 / 0 | 1.58 / 7.22 | 0 | 0 |
| hand sigma of the offset (mV) | | | 5.21 / 4.97 / 5.58 | 1.28 / 1.14 / 1.48 |

The before columns use the first sizes with their own bias (2.5 uA, follower source W 10 L 2 nf 5). The after columns are of the cell with its native degeneration, whose devices have a sigma of 7.22 mV each and no share; the other rows are as they were with the nfet_01v8_lvt degeneration (1.06 mV). tests/offset_methods.test holds the hand sum at tt to the sigma of the 40 samples that the core_offset row judges on the schematic: 1.282 mV against 1.397 mV when `tclsh tests/offset_methods.test` ran on 2026-12-25 (within the test's 25 %). tests/all.tcl prints a file's output only when a case fails, so CI does not show these figures.

## Hand calculation

study/input_stage/triode.sp, run by `make study` on 2026-12-25 at tt, gives for one W 1.8 L 0.9 nfet_03v3_nvt of the degeneration at a source of 0.34 V mu C_ox = 214 uA/V^2 and V_T = 0.074 V, and for the W 160 L 1 follower at 4.6 uA a gain A_f = 0.827 over the 100 mV input swing. core_bias reads the mirror ratio at tt as 3.09, above 3 because M2's drain sits near 0.34 V and M3's at 0.9 V.

- Gm = k A_f / R_deg, so R_deg = 3.09 x 0.827 / 100 uS = 25.6 kOhm, 6.39 kOhm a device.
- Degeneration gate. V_GS - V_T = 0.9 / (214e-6 x 1.8 x 6.39e3) = 0.366 V, so the gate sits at 0.336 + 0.074 + 0.366 = 0.776 V. The tuned gate on the schematic is 0.767 V at tt. The three inner nodes of the string sit at the follower sources' voltage, since no DC current flows, so every device has the same threshold.
- Follower current. The peak degeneration current is Gm v_pk / k = 3.3 uA, and I_B = 4.6 uA keeps M2 above 1.3 uA at the peak.
- Supply current. 2 x 4.6 uA + 2 x 3.09 x 4.6 uA = 37.6 uA; the loads carry 13.9 uA against the 14.2 uA that the mirrors sink, and the schematic draws 37.1 uA at tt.
- Offset. The hand sum above gives 3-sigma of 3.8 mV at tt.

## Degeneration

The tuning study chose four nfet_03v3_nvt devices of W 1.8 L 0.9 in series. The native device's threshold near zero puts the gate for 80 to 121 uS between 0.59 and 1.10 V at every study point, so the replica loop has 0.52 V or more below vdd and 0.29 V or more above the 0.3 V floor. With four in series each channel takes a quarter of the swing. The devices are thick oxide and rated for 3.3 V, far above what they see here. Their threshold mismatch (7.2 mV sigma each, from the kit's delvto, as `make shares` printed it on 2026-12-25) does not move the offset, since no DC current flows through the string at the null, but it moves Gm, which the replica loop tunes out.

benches/core_tune.sp tunes the gate for 80 and 121 uS and prints the gate and vdd less the gate at each. `signoff run` holds the room to at least 0.25 V at both ends and the gate for 80 uS to at least 0.3 V after extraction at tt, ss and ff (stretch rows core_tune_room_80, core_tune_room_121 and core_tune_floor).

## Results

The benches are benches/core_gm.sp, core_hd3.sp, core_bias.sp and core_margins.sp, one that runs over 40 fixed-seed mismatch samples, and core_tune. Their forms and run times are in doc/ci_time.md.

- core_hd3 tunes vdeg to 100 uS and runs one settling period and one measured period of 128 points at 100 kHz. It refuses a window that is not a whole number of the input's periods.
- mismatch_core tunes vdeg to 100 uS, then measures PSRR and offset in the same run, so each sample loads its models once. It puts a 1 V ac source in series with the cell's supply, with the bench's bias diode on that same rippled supply, and prints psrr_db, the Gm at 1 MHz over the differential output current per volt of ripple. A matched cell gives no differential ripple current, so that transconductance is floored at 1e-18 A/V. It then searches the differential input for a differential output current below 1 pA, by a linear step from the tuned Gm and secant steps after it, each an operating point, and prints vos_mv and the output common-mode current at the null. It prints no vos_mv when either search fails. The search alters the input sources from its vectors at full precision; until 2026-12-26 it passed them through `$&`, whose six digits left steps of 10 nV at a few mV of offset, and one schematic sample of the re-sized cell at ff stalled at 1.1 pA. Before 2026-12-25 the offset and the PSRR were two decks, offset_core and psrr_core; the one deck gives the same vos_mv and psrr_db to every printed digit on five extracted samples at tt (doc/ci_time.md).
- core_tune, described above.

The gm, hd3, idd and headroom figures come from `make core` on 2026-12-25, which runs `signoff sim` on the schematic and on the extracted RC netlist. The core_tune figures, and the offset and PSRR figures after extraction, come from `signoff run signoff/ota_degen.toml`. The schematic offset and PSRR figures come from the `signoff sim ... offset_core psrr_core --schematic` that `make core` ran then (build/core/samples), before the two decks became mismatch_core. All ran on 2026-12-25, with 40 samples at each corner.

| figure | view | tt | ss | ff |
|---|---|---|---|---|
| Gm (uS) | schematic | 100.01 | 100.01 | 100.01 |
| | extracted | 100.00 | 100.00 | 99.99 |
| vdeg (V) | schematic | 0.7668 | 0.9516 | 0.6341 |
| | extracted | 0.7698 | 0.9561 | 0.6370 |
| vdd - vdeg for 121 uS (V) | extracted | 0.946 | 0.522 | 1.294 |
| vdeg for 80 uS (V) | extracted | 0.695 | 0.834 | 0.591 |
| HD3 (dB) | schematic | -63.4 | -61.1 | -61.7 |
| | extracted | -59.8 | -57.4 | -59.4 |
| idd (uA) | schematic | 37.08 | 37.18 | 36.94 |
| | extracted | 36.78 | 36.80 | 36.74 |
| output common-mode current (uA) | schematic | -0.52 | -0.43 | -0.64 |
| | extracted | -0.47 | -0.26 | -0.77 |
| least headroom of sources, mirrors and loads (V) | schematic | 0.504 | 0.268 | 0.733 |
| | extracted | 0.503 | 0.268 | 0.729 |
| follower M1 V_DS - V_dsat (V) | schematic | 0.211 | 0.141 | 0.281 |
| | extracted | 0.212 | 0.144 | 0.280 |
| feedback M2 V_DS - V_dsat (V) | schematic | 0.084 | 0.076 | 0.092 |
| | extracted | 0.081 | 0.071 | 0.090 |
| offset 3-sigma (mV), worst of mean +/- 3 sigma | schematic | 4.33 | 3.88 | 4.97 |
| | extracted | 4.76 | 4.19 | 5.54 |
| offset mean (mV) | schematic | -0.24 | -0.22 | -0.27 |
| | extracted | 0.28 | 0.24 | 0.34 |
| offset sigma (mV) | schematic | 1.37 | 1.22 | 1.57 |
| | extracted | 1.49 | 1.32 | 1.73 |
| worst offset sample (mV) | extracted | 4.15 | 3.62 | 4.85 |
| least PSRR of 40 samples (dB) | schematic | 95.9 | 88.9 | 96.2 |
| | extracted | 70.1 | 68.5 | 71.1 |

signoff's 3sigma statistic on a row with a maximum only judges the mean plus 3 sigma. With the nfet_01v8_lvt degeneration the extracted mean was negative (-0.52 mV at ff), so the worse side, -4.57 mV, went unjudged. With the native string the extracted mean is positive and the judged side, 5.54 mV at ff, is the worse one. The table gives the worse of the two, from spec/values.csv; the mean and sigma follow from the same pair, and the worst sample was read from the 40 sample logs of each corner by a one-off command that is not kept. The first sizes gave an offset 3-sigma of 16.5 mV at tt on the schematic (`signoff sim` with the same bench), with sigma 5.55 mV, and a least PSRR of 75.2 dB. `signoff run` holds the extracted figures to the stretch rows core_offset (at most 7 mV) and core_psrr (at least 40 dB).

The schematic samples hardly moved with the new degeneration (3-sigma 4.33 mV at tt against 4.32 mV), as expected of a part that carries no DC current at the null. After extraction the sigma rose from 1.16 to 1.49 mV at tt and the mean went from -0.46 to +0.28 mV. The extracted netlist lists its devices finger by finger, and the redraw changed their number and order, so the same seeds draw other thresholds for the same fingers. We read the change as a new draw of 40 rather than a new cause, because the gate-step sum (1.28 mV) and the schematic samples are unchanged, but no run separates the two.

After extraction the PSRR of the samples lies between 68.5 and 84.4 dB, against 60.7 to 62.5 dB before the redraw, while the schematic's spread from 89 to 130 dB. So the extracted cell still has an imbalance from supply ripple that the schematic lacks, now smaller. The most likely source is the vdd wiring, which reaches the two sides' sources and loads over different lengths of metal, and the redraw shortened the nfet row under them. Both rows pass, and the block's layout should feed vdd symmetrically.

## Old and new sizes at the study points

`make study` runs study/input_stage/core.sp on both netlists at the nine study points (results in build/study/input_stage/core_ota_degen_core and core_core_before_*). The bench is the study's, with the bias scaled for the resistor spread. The new columns below are of the cell with its nfet_01v8_lvt degeneration, from `make study` at commit 44ffcc2; the cell as it now stands is tabled at the same points, and two more, in doc/tuning_study.md. HD3 at 100 kHz is set beside the HD3 of a 64-point DFT of the DC transfer, so the difference is what the cell's dynamics add. Headroom is the least V_DS - V_dsat of the sources, mirrors and loads, with the feedback device and the follower apart, at the input trough. Both runs are from 2026-12-25.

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
- The degeneration gate for 100 uS fell by 36 mV at ss on the schematic, from the wider degeneration (W 4.4 in two fingers for a ratio of 3). It still left no room for 115 uS at ss, and the tuning study then replaced the degeneration (doc/tuning_study.md).

## Layout

layout/ota_degen_core.tcl reads the cell's netlist and draws it in Magic with the kit's device generators. The follower pair is a common-centroid array (ABBA over BAAB) with a dummy at each end of each row, inside a p-tap guard ring on vss, now 20 fingers a slot. M2 and M3 of each side are one array of 8 fingers with M2's two fingers at its ends and M3's six between them, so both centroids fall at the middle of the array; the two sides' arrays are translated copies, not mirror images, so a gradient moves both sides' ratios alike. The four degeneration devices are one diffusion of four fingers with strips s1a, da, mid, db and s1b, so the two halves are mirror images about mid and the inner nodes need no wiring. The generator finds such a series string in the netlist (three or more single-finger devices of one size and gate joined by nets that nothing else touches) and places it at the far end of the nfet row. It is drawn by the kit's own Magic generator for nfet_03v3_nvt, which keeps the 1.8 V contact and poly extension sizes, and it sits on a thick-oxide substrate tap of its own, so that the thick-oxide region grown round the tap merges with the one round the device and covers the gate poly out to its contacts. The thin-oxide tap of the rest of the row stops 0.8 um short of it, which keeps the 0.18 um that the kit's rules ask between thick oxide and thin diffusion or tap. The follower sources and the loads are each one interdigitated array with the drains alternating, and the pfet row now ends over the nfet row instead of starting at it. The generator prints a drawn area of 3383.4 um2 (`make layout`, 2026-12-25) (3849.7 um2 with the nfet_01v8_lvt degeneration), and signoff's figure ota_degen_core.area_um2 is 3387.1 um2, because the thick-oxide region that Magic grows reaches 0.02 um past the vss rail. The block has 20,000 um2. M2 and M3 were drawn in fingers of 2.2 um, which the generator flagged as not the tabled 2 um. Since the re-size every finger is at its table's width (2 um, and 1.8 um for nfet_03v3_nvt), nothing is flagged, and the drawn area is still 3383.4 um2, because the narrower M2 and M3 arrays do not set the row's height (`make layout` on 2026-12-26, in the run of "Re-size by the sizer").

checks/guard_ring.py finds the follower pair by the gates on inp and inn and passes with all 160 gates inside the ring (`make guard` on 2026-12-25). checks/original.py found no kit cell equal to the cell (`make original` on 2026-12-25). checks/thick_oxide.py runs the kit's full KLayout deck, sky130A.lydrc, with its FEOL rules on and finds none of its 32 thick-oxide rules broken (`make thick` on 2026-12-25). It stands in because signoff's drc leaves those rules out (layout:thick_oxide in signoff/pending). `signoff run` passes drc, lvs and pex on the cell and catches the planted guard_ring_removed fault.

## Re-size by the sizer

The sizer's rules for this stage (DR-22, Sizer note, section "Sizing the drawn stage") give every device back at its drawn size, except that M2 and M3 come out in whole fingers of the tables' 2 um: 4 um and 12 um in 2 and 6 fingers, against 4.4 and 13.2 um in fingers of 2.2 um. The cell was re-sized to the tool's output, and the figures of the Results table above are of the cell before it. M2's current density rose by 10 %, its gm/ID fell from 10.7 to 10.3 /V at tt, and its least headroom in the sizer's solve fell from 43 to 26 mV at ss at the trough. The tighter M2 also costs quasi-static linearity: core_hd3 slowed to 1 kHz on the schematic at tt reads -67.3 dB against -73.7 dB before (tests/stage.test and tests/core_methods.test at 4150c29), while at 100 kHz, where the cell's dynamics set HD3, it moved by less than 1 dB. The tighter M2 is a weakness for the crossings, where M2 was already the tightest device (see Weaknesses).

`signoff run signoff/ota_degen.toml` on a copy of the re-sized project (2026-12-26, with 40 samples a corner) gives, after extraction:

| figure | tt | ss | ff | before the re-size, tt / ss / ff |
|---|---|---|---|---|
| Gm (uS) | 100.00 | 100.00 | 100.00 | 100.00 / 100.00 / 99.99 |
| idd (uA) | 36.78 | 36.80 | 36.74 | 36.78 / 36.80 / 36.74 |
| HD3 (dB) | -59.5 | -57.9 | -58.7 | -59.8 / -57.4 / -59.4 |
| offset, mean + 3 sigma (mV) | 4.81 | 4.23 | 5.60 | 4.76 / 4.19 / 5.54 |
| least PSRR of 40 samples (dB) | 70.2 | 68.6 | 71.2 | 70.1 / 68.5 / 71.1 |
| vdd - vdeg for 121 uS (V) | 0.947 | 0.523 | 1.294 | 0.946 / 0.522 / 1.294 |
| vdeg for 80 uS (V) | 0.695 | 0.833 | 0.592 | 0.695 / 0.834 / 0.591 |

Every stage row is still met. The same run passes drc, lvs and pex on the cell and the rebuilt check, which holds the committed netlist to the one that `make build` sizes.

## Second methods

tests/core_methods.test runs core_gm and core_hd3 at tt on the schematic against a DC sweep of the same cell at the tuned gate (tests/cases/core/transfer.sp): the .ac Gm must lie within 2 % of the DC slope (100.007 against 99.974 uS when `tclsh tests/core_methods.test` ran on 2026-12-25 on the native degeneration) and the FFT HD3 of the bench slowed to 1 kHz within 1 dB of an odd fit of the DC transfer (-73.70 against -73.44 dB; on the re-sized cell, -67.28 against -67.14 dB and Gm 100.000 against a slope of 99.967 uS, when `tclsh tests/core_methods.test` ran on 2026-12-26 at 4150c29). With the nfet_01v8_lvt degeneration the same run gave -61.79 against -61.82 dB. The native string has made the quasi-static transfer about 12 dB more linear at tt, while HD3 at 100 kHz improved by 3.7 dB only (core_hd3 on the schematic in `make core`, -63.4 dB now against -59.7 dB with the nfet_01v8_lvt degeneration), so the cell's own dynamics now set HD3 at 100 kHz. The transfer deck used to carry a default gate of its own, which overrode the tuned gate passed by the test; the old cell tuned to 1.300 V, so the comparison agreed by chance. The default is gone, and a test checks that the deck fails without the gate.

tests/core_tune.test runs core_tune at tt and the DC transfer at each gate it found. The DC slope must lie within 2 % of the target (80.03 and 120.89 uS at gates of 0.6929 and 0.8489 V when `tclsh tests/core_tune.test` ran on 2026-12-25), and the tuning study's own deck must find the same gates within 2 mV and give the HD3 of core_hd3 within 0.5 dB.

tests/offset_methods.test holds:

- the hand sum of the gate steps against the sigma of the 40 schematic samples at tt, within 25 %;
- the null search on a cell whose follower gate sits 5 mV high, which must give -5 mV within 2 %, and -i_o(0)/Gm against the null within 3 %;
- the .ac ripple transconductance of mismatch_core against a transient with 10 mV of ripple at 1 MHz (tests/cases/core/ripple.sp), within 10 %, on a cell made unequal by a 20 mV step in one follower source's gate (2.496 against 2.506 nA/V in a one-off run of the same two decks before the test was written);
- psrr_db against 20 log10 of Gm over the ripple transconductance.

## Weaknesses

- M2 is again the tightest device: 0.058 V above V_dsat at ss_rlow and 0.060 V at ss_cold (doc/tuning_study.md), before the re-size to 4 um. The re-size took about 17 mV more from it in the sizer's solve at ss; the study points have not been run again on the re-sized cell.
- M2 and M3 make up 70 % of the offset variance, and a further cut needs more gate on d1, which adds the dynamic part of HD3. On ss_rhigh the 100 kHz HD3 is 5.4 dB worse than the DC transfer's.
- Every extracted sample has a PSRR of 68.5 to 84.4 dB against 89 to 130 dB on the schematic, an imbalance set by the layout, not by mismatch (see Results).
- The loads are shorter than the follower sources at the same W/L, so the load-to-source ratio moves a few percent over the corners, and the outputs take 0.26 to 0.77 uA of common-mode current, which the CMFB must absorb.
- The extracted samples give another sigma than the schematic's (1.49 against 1.37 mV at tt, and 1.16 before the redraw). After extraction each finger is a device of its own with its own threshold draw, so the same seeds give other values; each is one draw of 40.
- signoff judges only the upper side of the offset's mean +/- 3 sigma, so a large negative mean would pass core_offset, and the block's offset row will have the same blind side. signoff's spec/values.csv keeps both sides, and the table in this note takes the worse.
- The hand sum steps the cell's devices only. The samples also draw the bench's bias diode, whose threshold moves both sides alike, so it is left out of the sum and not measured.
- The cell is a strip of about 186 um by 18 um.
- s1a and s1b reach the two ends of the degeneration string over different lengths of channel wiring; no run measures what that does apart from the extracted figures above.
- HD3 at 121 uS falls to -40.2 dB at ss_rhigh and -44.4 dB at ff_hot, because the peak current through the degeneration nears I_B there (doc/tuning_study.md). The block's hd3_code_ends row is a stretch row and will show it.
- HD3 depends steeply on I_B at a given Gm, and the stage's figures are for the full 4.6 uA. At ss, -40 C, 1.62 V little voltage is left below vbp for the sink that feeds the diode.
- signoff's drc leaves out the thick-oxide rules that the native string depends on; checks/thick_oxide.py stands in (layout:thick_oxide in signoff/pending). Antenna rules are run by neither.
- ngspice leaves out the xhigh_po temperature coefficients, as before, so the study's bias points are flat over temperature. The tuning study's bias_law run shows what a bias that followed the poly would cost: HD3 at 100 uS of -49.9 dB at ff_rhigh.
