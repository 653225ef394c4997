# Tuning study

The degeneration of ota_degen_core is now four native thick-oxide devices in series (sky130_fd_pr__nfet_03v3_nvt, W 1.8 L 0.9 each) between the follower sources. The two series nfet_01v8_lvt devices that it replaces needed their gate at 1.48 V for 100 uS at ss and could not reach 121 uS there below the 1.62 V supply (DR-12). The native device has a threshold near zero, so the gate that the replica loop must drive sits 0.52 V or more below vdd and 0.59 V or more above vss over the whole tuning window at every point of the study, and HD3 at 100 uS holds at -52.9 dB or better.

## Bars

The code must move Gm from below 85 uS to above 115 uS at every point, so the stage must reach 80 to 121 uS, 5 % past each end. We judged each scheme on:

- every Gm from 80 to 121 uS reached with the gate between 0.3 V and vdd - 0.25 V at every point;
- HD3 at most -50 dB at 100 uS at every point.

HD3 at 80 and 121 uS and the -60 dB stretch are reported but did not decide the choice.

## Bench and points

Every candidate is a `.subckt degeneration` in study/tuning/, placed between s1a and s1b of study/tuning/core.spice, which is ota_degen_core with its degeneration taken out. study/tuning/tune.sp is the input stage study's bench (inputs at 0.9 V, outputs held at 0.9 V, bias from a pfet diode on a quiet supply, scaled by bias_scale). For each of 80, 100 and 121 uS it tunes the gate by regula falsi with the Illinois step between 0 V and vdd, reads Gm at 100 kHz, and takes HD3 from an FFT of four periods of 100 mV peak at 100 kHz. A target that the gate cannot reach leaves the gate at the end it was pushed to, and the summary counts the target as not reached. The supply current and the least V_DS - V_dsat of the follower, feedback device, sources, mirrors and loads come from the operating points at 100 uS with the input at its trough and peak.

The points are the nine of the input stage study and tt at 1.8 V, -40 C (tt_cold) and 100 C (tt_hot). Two laws that ngspice does not apply are worked in the deck's own control code:

- The xhigh_po card declares tc1 = -1.47e-3 - 5e-7 R_sheet and tc2 = 2.7e-6 on its body, which ngspice leaves out (DR-13). The deck scales any poly resistor of a candidate by the point's sheet (2000 / bias_scale ohm/sq) and by the card's law at that sheet, taken to 27 C. This is +17.8 % at -40 C and -16.6 % at 100 C at the typical sheet.
- The bias currents are taken as flat over temperature, as the block's reference must be (DR-3). One run of the chosen scheme (`-set bias_law=1`) lets the bias follow the poly law as well, as a reference built on xhigh_po without its own correction would.

## Candidates

| candidate | file | degeneration between s1a and s1b |
|---|---|---|
| baseline | baseline.spice | the drawn stage's: two nfet_01v8_lvt W 4.4 L 6 nf 2 in series |
| native | native.spice | four nfet_03v3_nvt W 1.8 L 0.9 in series (chosen); also run at W 1.5 and 2.1 |
| native_pair | native_pair.spice | two nfet_03v3_nvt W 0.9 L 0.9 in series |
| native_six | native_six.spice | six nfet_03v3_nvt W 2.7 L 0.9 in series |
| poly | poly.spice | an xhigh_po W 0.69 L 1.7 on each side (2.5 squares, near 5 kOhm at tt) and two nfet_01v8_lvt W 8 L 6 nf 2 |
| array | array.spice | a fixed nfet_01v8_lvt pair W 5.5 L 6 nf 2 and five binary units (W 0.42 to 6.72, L 20, in series pairs) whose gates switch between vdeg and vss with the code; code 0, 16 and 31 give 80, 100 and 121 uS, and controlled sources stand in for the switches |

## Results

All figures come from `make tuning` run on 2026-12-25 (results in build/study/tuning/CANDIDATE/results.csv; the summary lines are printed by study/tuning/summary.tcl), on the cell before the sizer re-sized M2 and M3 from 4.4 and 13.2 um to 4 and 12 um (ota_degen_core note, section "Re-size by the sizer"). study/tuning/core.spice, the study's copy of the cell, now carries the re-sized M2 and M3, and `make tuning` has not been run again on it. Room is vdd less the gate. The least saturation margin is that of the feedback device M2 at ss_rlow, 0.058 V as in the core note, in every row but two: 0.037 V with the bias following the poly law, and -0.639 V, of the follower, for poly at tt_cold, at the second operating point described below.

| candidate | least room (V) | least gate (V) | worst HD3 at 100 uS (dB) | worst HD3 at 80 or 121 uS at tt, ss, ff (dB) | worst HD3 at 80 or 121 uS (dB) | meets |
|---|---|---|---|---|---|---|
| baseline | 0.036 (ff_hot, 121) | 1.048 (ff, 80) | -53.2 (ss_cold) | -53.9 (ff, 80) | -42.9 (ss_rhigh, 121) | no: 121 uS not reached at ss, ss_rlow, ss_rhigh |
| native | 0.520 (ss_rhigh, 121) | 0.589 (ff, 80) | -52.9 (ss_rhigh) | -52.3 (ss, 121) | -40.2 (ss_rhigh, 121) | yes |
| native, W 1.5 | 0.338 (ss_rhigh, 121) | 0.623 (ff, 80) | -52.3 (ss_rhigh) | -51.9 (ss, 121) | -40.1 (ss_rhigh, 121) | yes |
| native, W 2.1 | 0.638 (ss_rhigh, 121) | 0.565 (ff, 80) | -53.5 (ss_cold) | -51.7 (ff, 80) | -40.3 (ss_rhigh, 121) | yes |
| native_pair | 0.478 (ss_rhigh, 121) | 0.582 (ff, 80) | -51.5 (ss_rhigh) | -50.8 (ss, 121) | -40.0 (ss_rhigh, 121) | yes |
| native_six | 0.533 (ss_rhigh, 121) | 0.591 (ff, 80) | -53.3 (ss_rhigh) | -52.8 (ss, 121) | -40.3 (ss_rhigh, 121) | yes |
| poly | 0.048 (ss, 121) | 1.016 (ff, 80) | -38.8 (tt_cold), see below | -53.3 (ss, 121) | -43.4 (ss_rhigh, 121) | no: 121 uS not reached at ss_rhigh |
| array | 0.374 (ss_rhigh, 80) | 0.981 (ff, 121) | -47.6 (ss_cold) | -49.1 (ff, 121) | -41.0 (ss_rhigh, 121) | no: HD3 at 100 uS |
| native, bias following the poly law | 0.535 (ss_rhigh, 121) | 0.595 (ff, 80) | -49.9 (ff_rhigh) | -46.4 (ff, 121) | -26.1 (ff_rhigh, 121) | no: HD3 at 100 uS |

The chosen scheme at every point (gate in V, HD3 in dB, idd in uA):

| point | gate 80 uS | gate 100 uS | gate 121 uS | room 121 uS | HD3 80 uS | HD3 100 uS | HD3 121 uS | idd |
|---|---|---|---|---|---|---|---|---|
| tt | 0.693 | 0.767 | 0.849 | 0.951 | -61.0 | -63.4 | -56.4 | 37.1 |
| ss | 0.832 | 0.952 | 1.089 | 0.531 | -64.7 | -61.1 | -52.3 | 37.2 |
| ff | 0.589 | 0.634 | 0.683 | 1.297 | -55.4 | -61.7 | -58.9 | 36.9 |
| ss_cold | 0.638 | 0.688 | 0.743 | 0.877 | -53.4 | -56.2 | -56.6 | 36.8 |
| ff_hot | 0.758 | 0.863 | 0.984 | 0.636 | -64.6 | -53.9 | -44.4 | 37.2 |
| ss_rlow | 0.822 | 0.940 | 1.076 | 0.544 | -59.8 | -61.4 | -61.0 | 43.7 |
| tt_rhigh | 0.699 | 0.773 | 0.856 | 0.944 | -62.2 | -57.5 | -46.2 | 32.3 |
| ss_rhigh | 0.840 | 0.961 | 1.100 | 0.520 | -62.5 | -52.9 | -40.2 | 32.4 |
| ff_rhigh | 0.594 | 0.639 | 0.688 | 1.292 | -56.2 | -59.6 | -49.2 | 32.2 |
| tt_cold | 0.613 | 0.661 | 0.712 | 1.088 | -54.7 | -59.2 | -58.9 | 36.9 |
| tt_hot | 0.794 | 0.906 | 1.035 | 0.765 | -67.2 | -58.0 | -48.7 | 37.2 |

The baseline at the same points, for comparison:

| point | gate 80 uS | gate 100 uS | gate 121 uS | room 121 uS | HD3 80 uS | HD3 100 uS | HD3 121 uS |
|---|---|---|---|---|---|---|---|
| tt | 1.172 | 1.256 | 1.346 | 0.454 | -57.2 | -59.7 | -56.9 |
| ss | 1.345 | 1.480 | not reached, 119.1 uS at vdd | 0 | -60.4 | -61.0 | -54.0 at 119.1 uS |
| ff_hot | 1.314 | 1.441 | 1.584 | 0.036 | -66.4 | -55.6 | -44.8 |
| ss_rlow | 1.334 | 1.468 | not reached, 120.9 uS at vdd | 0 | -56.6 | -57.8 | -58.6 at 120.9 uS |
| ss_rhigh | 1.354 | 1.490 | not reached, 117.7 uS at vdd | 0 | -61.9 | -53.8 | -42.9 at 117.7 uS |
| tt_hot | 1.329 | 1.460 | 1.608 | 0.192 | -63.7 | -60.0 | -49.5 |

## Choice

We chose four native devices in series at W 1.8 L 0.9. It meets both bars with 0.27 V to spare on the room, 0.29 V on the gate's floor and 2.9 dB on HD3 at 100 uS.

- The native threshold (0.074 V at tt with 0.34 V on the source, from study/input_stage/triode.sp in `make study` on 2026-12-25) lets the same channel resistance come from a gate about 0.5 V lower than the nfet_01v8_lvt's (0.767 against 1.256 V at tt for 100 uS). Over the window and all points the gate moves from 0.589 to 1.100 V.
- Four in series rather than two improves the worst HD3 at 100 uS from -51.5 to -52.9 dB and at 80 uS from -51.9 to -53.4 dB, since each channel takes a quarter of the swing. Six in series gain another 0.4 dB for half as many devices again.
- The width sets where the gate sits in its range. At W 1.5 the room at ss_rhigh for 121 uS falls to 0.338 V, and at W 2.1 the gate at ff for 80 uS falls to 0.565 V and HD3 there to -51.7 dB, because a low overdrive makes the channel less linear at -40 C. W 1.8 lies between.
- On the two bars alone the six-device string has slightly more margin than the four (0.013 V of room, 0.002 V of floor and 0.4 dB of HD3), and W 2.1 has more room and HD3 margin but less floor. We took the four at W 1.8 because it keeps HD3 at 80 uS at -53.4 dB or better where W 2.1 falls to -51.7 dB, and because the six at W 2.7 would need fingers wider than the 2.6 um that the layout generator draws.
- The thick-oxide device brings its own layout rules. The generator draws it with the kit's Magic generator in one diffusion with a thick-oxide substrate tap (doc/ota_degen_core.md).

The other schemes fail:

- **baseline**: 121 uS is out of reach at ss, ss_rlow and ss_rhigh (119.1 uS with the gate at 1.62 V at ss), and at ff_hot it needs the gate 36 mV from vdd.
- **poly**: the resistor's share spreads from 0.72 times its tt value (ss_rlow, 100 C) to 1.37 times (ff_rhigh, -40 C) with the sheet and the card's law, and the MOS part must make up the whole spread. At ss_rhigh 121 uS is out of reach. At tt_cold the search for 100 uS stopped after 40 steps at 50.3 uS, and its HD3 of -38.8 dB is at that Gm, not at 100 uS. A one-off sweep of the gate at ff in a copy of the same run's deck (not kept) gave 91.0 uS at 1.06 V, 40.8 uS at 1.08 V and 99.3 uS at 1.10 V, with the feedback gate at 0.846 V at 1.08 V against 0.735 V on either side, so the operating point there is a second solution that the simulator found at isolated gate voltages. We did not follow this further, since the room alone rules the scheme out.
- **array**: the gate carries only process, temperature and sheet, so it stays between 0.98 and 1.25 V for the whole window. But at -40 C that is a low overdrive for nfet_01v8_lvt, and HD3 at 100 uS is -47.6 dB at ss_cold, -48.6 dB at tt_cold and -49.4 dB at ff. A wider fixed part would lower the gate further and make this worse. The units would also need five code inputs and their switches in the cell.

## HD3 at the window ends

At 121 uS the peak current through the degeneration, Gm v_pk / k = 121 uS x 0.1 V / 3.09 = 3.9 uA, approaches the follower current. At high sheet resistance I_B is 4.6 x 0.87 = 4.0 uA, so M2 nearly cuts off on the peaks whatever the degeneration. The schemes that reach 121 uS at ss_rhigh give -40.0 to -41.0 dB there, and every scheme gives -43.8 to -47.2 dB at ff_hot. At tt, ss and ff the chosen scheme gives -52.3 dB or better at both ends. HD3 at the code ends is a stretch row of the block (hd3_code_ends), and these figures say it will be met at the corners and missed at high sheet resistance and at 100 C unless I_B grows there.

We did not raise I_B. The stage draws 43.7 uA at ss_rlow against its 44 uA ceiling in the block's budget. The bias_law run shows the other side of the same limit: with the bias following the poly law, HD3 at 121 uS improves by 8 to 16 dB at ss, ff_hot, ss_rhigh and tt_hot, but falls by 6.5 dB at ss_rlow, where 6.4 uA of bias leaves M2 0.037 V above V_dsat. At ff_rhigh (-40 C, high sheet) I_B falls to 3.4 uA, HD3 at 100 uS is -49.9 dB and at 121 uS -26.1 dB, and the stage draws 51.7 uA at ss_rlow. The block's reference must therefore hold its current flat over temperature, or rise at cold, never follow the poly downward.

The -60 dB stretch at 100 uS holds at tt, ss and ff (-63.4, -61.1 and -61.7 dB) and at ss_rlow, and not at the other seven points.

## Checks of the study

tests/core_tune.test runs core_tune at tt, the DC transfer of the cell at each gate it found, and the study deck at tt and ss_rhigh. It holds the DC slope to 80 and 121 uS within 2 %, the study's gates to the bench's within 2 mV, the study's HD3 at 100 uS and supply current to core_hd3 and core_gm within 0.5 dB and 1 %, and the study's poly factor at ss_rhigh to the card's law worked by hand (0.946015). tests/tuning.test covers the summary: both orders of every worst pick, each bar at its value and just past it, and missing or garbled results files.

## Not run

Mismatch, noise and the replica loop itself were not run in the study. The array's switches were not drawn or simulated. The poly candidate's second operating point was not traced to its cause. Offset and PSRR of the chosen scheme are measured on the cell, in the core note.
