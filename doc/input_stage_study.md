# Input stage study

The hd3 row of ota_degen asks for -50 dB at 100 mV peak differential and 100 uS, and the idd row for 60 uA for the whole block. We compared three input stages, each with MOS degeneration tuned to Gm = 100 uS at every point and with every branch's current counted, and drew the flipped-voltage-follower stage as `ota_degen_core` (doc/ota_degen_core.md). This note covers design review findings DR-1 and DR-4, and the second review's cases on the crossings and on poly resistor spread.

## Bench and points

Every candidate is one deck in study/input_stage/ with the same bench. The inputs sit at 0.9 V, the outputs are held at 0.9 V by voltage sources, and Gm is half the difference of the currents into those sources per volt of v(inp) - v(inn). The degeneration gate is tuned by bisection to 100 uS at 100 kHz before each measurement. HD3 comes from an FFT of four periods of 16384 points after two periods of settling, with the fundamental in bin 4 and the third harmonic in bin 12. Bias currents come from the bench as gate voltages of diode-connected devices fed by ideal current sources, scaled by bias_scale. Headroom is the least V_DS - V_dsat of every tail or current source and every load with the input at its trough (inp 0.85 V, inn 0.95 V). The input devices are printed apart.

| point | process | vdd (V) | temp (C) | bias_scale |
|---|---|---|---|---|
| tt | tt | 1.80 | 27 | 1.000 |
| ss | ss | 1.62 | 100 | 1.000 |
| ff | ff | 1.98 | -40 | 1.000 |
| ss_cold | ss | 1.62 | -40 | 1.000 |
| ff_hot | ff | 1.62 | 100 | 1.000 |
| ss_rlow | ss | 1.62 | 100 | 1.176 |
| tt_rhigh | tt | 1.80 | 27 | 0.870 |
| ss_rhigh | ss | 1.62 | 100 | 0.870 |
| ff_rhigh | ff | 1.98 | -40 | 0.870 |

The bias currents of the block will be set by xhigh_po resistors, so they scale as 1/R_POLY. The kit's ll and hh corners put the xhigh_po sheet at 1700 and 2300 ohm/sq against 2000 at tt, which gives the bias_scale of 1.176 (low resistance, most current) and 0.870 (high resistance, least current). The deck study/input_stage/xhigh_po_spread.sp confirmed this (run by `make study`, output in build/study/xhigh_po/run.out): a 0.35 um wide, 20 um long resistor reads 147.3 kOhm at tt, 0.850 of that at ll and 1.150 at hh. It also showed that ngspice leaves out the temperature coefficients of the xhigh_po card, so the simulated resistor is flat over temperature, while the card's own tc1 and tc2 would move it by +18 % at -40 C and -17 % at 100 C. The bias reference of the whole block must take this into account.

## Candidates

- **plain** (plain.sp): the plain nfet_01v8_lvt pair with two series nfet_01v8 triode devices between the sources, nfet tails and pfet loads, at I_P = 36 uA a side, the least current at which HD3 holds at tt, ss and ff.
- **fvf** (fvf.sp): a flipped voltage follower a side. The nfet_01v8_lvt follower M1 carries a fixed 2.5 uA from a pfet source, the feedback device M2 sinks the follower's current plus the signal current through the two series nfet_01v8_lvt triode devices, and M3 mirrors M2 to the output at a ratio of 6. Gm is about 6 A_f / R, where A_f is the follower gain.
- **reuse** (reuse.sp): complementary current reuse. An nfet_01v8_lvt pair and a pfet_01v8_lvt pair share one output node a side, each with its own triode degeneration and tails, so one current serves both pairs.
- **reuse_std**: the reuse deck with pfet_01v8 in place of pfet_01v8_lvt, made from reuse.sp by `make study`. The cell may use nfet_01v8, pfet_01v8 and nfet_01v8_lvt only, so this is the current-reuse stage that could be drawn.

## Results

All figures come from `make study` run on 2026-12-25 (results in build/study/input_stage/CANDIDATE/results.csv). idd is the current that the stage draws from its own supply, without the bench's bias references. Headroom is in volts, HD3 in dB, idd in uA.

### At tt, ss and ff

| candidate | point | Gm (uS) | HD3 (dB) | idd (uA) | headroom (V) | input devices (V) |
|---|---|---|---|---|---|---|
| plain, 36 uA | tt | 99.99 | -52.4 | 71.6 | 0.095 | 0.465 |
| | ss | 99.99 | -51.4 | 71.4 | 0.070 | 0.431 |
| | ff | 100.01 | -53.8 | 71.8 | 0.117 | 0.500 |
| fvf | tt | 100.00 | -63.3 | 35.9 | 0.692 | 0.202 |
| | ss | 100.00 | -61.8 | 35.9 | 0.578 | 0.151 |
| | ff | 100.01 | -63.0 | 35.9 | 0.736 | 0.253 |
| reuse | tt | 100.01 | -60.3 | 39.3 | 0.217 | 0.255 |
| | ss | 99.99 | -55.8 | 39.2 | 0.217 | 0.190 |
| | ff | 100.04 | -79.2 | 39.4 | 0.218 | 0.313 |
| reuse_std | tt | 100.02 | -43.1 | 24.1 | -0.073 | 0.455 |
| | ss | 99.98 | -50.0 | 16.4 | -0.090 | 0.422 |
| | ff | 100.00 | -48.2 | 33.7 | -0.035 | 0.486 |

For fvf the last column is the follower M1. The feedback device M2 has the least margin of the stage: 0.098, 0.073 and 0.121 V at tt, ss and ff.

### At the crossings and the resistor spread

| candidate | point | Gm (uS) | HD3 (dB) | idd (uA) | headroom (V) | input devices (V) |
|---|---|---|---|---|---|---|
| plain, 36 uA | ss_cold | 99.98 | -53.0 | 71.4 | 0.072 | 0.540 |
| | ff_hot | 100.02 | -51.7 | 71.4 | 0.118 | 0.390 |
| | ss_rlow | 100.00 | -54.9 | 83.9 | 0.043 | 0.433 |
| | tt_rhigh | 99.96 | -49.1 | 62.3 | 0.114 | 0.464 |
| | ss_rhigh | 100.04 | -48.4 | 62.1 | 0.093 | 0.430 |
| | ff_rhigh | 100.00 | -49.6 | 62.5 | 0.133 | 0.498 |
| fvf | ss_cold | 99.99 | -55.4 | 35.9 | 0.614 | 0.335 |
| | ff_hot | 100.00 | -54.2 | 35.8 | 0.581 | 0.069 |
| | ss_rlow | 99.99 | -56.4 | 42.3 | 0.568 | 0.187 |
| | tt_rhigh | 100.00 | -60.5 | 31.3 | 0.700 | 0.172 |
| | ss_rhigh | 100.00 | -58.1 | 31.3 | 0.585 | 0.116 |
| | ff_rhigh | 100.00 | -61.9 | 31.2 | 0.742 | 0.227 |
| reuse | ss_cold | 100.00 | -64.5 | 38.2 | 0.087 | 0.438 |
| | ff_hot | 99.99 | -54.6 | 39.5 | 0.262 | 0.022 |
| | ss_rlow | 100.00 | -64.0 | 46.1 | 0.199 | 0.194 |
| | tt_rhigh | 100.00 | -53.4 | 34.2 | 0.230 | 0.251 |
| | ss_rhigh | 99.97 | -51.3 | 34.1 | 0.231 | 0.186 |
| | ff_rhigh | 100.06 | -56.8 | 34.3 | 0.228 | 0.309 |
| reuse_std | ss_cold | 39.93 | -58.3 | 0.1 | -0.092 | 0.528 |
| | ff_hot | 99.99 | -46.1 | 22.8 | -0.080 | 0.380 |
| | ss_rlow | 99.99 | -52.3 | 17.2 | -0.102 | 0.425 |
| | tt_rhigh | 100.00 | -42.3 | 22.6 | -0.063 | 0.452 |
| | ss_rhigh | 98.15 | -47.8 | 15.7 | -0.082 | 0.418 |
| | ff_rhigh | 100.02 | -46.8 | 30.2 | -0.024 | 0.484 |

The fvf feedback device M2 has 0.074 V at ss_cold, 0.124 V at ff_hot, 0.054 V at ss_rlow and 0.089 V at ss_rhigh. reuse_std could not be tuned to 100 uS at ss_cold and ss_rhigh within 30 steps, so `make study` ends with an error for it.

The plain pair at lower currents, from `tclsh study/input_stage/run.tcl plain tt ss ff -set ip=28u` and `-set ip=32u`:

| I_P (uA) | HD3 tt | HD3 ss | HD3 ff | idd tt (uA) |
|---|---|---|---|---|
| 28 | -46.5 | -46.2 | -46.7 | 55.7 |
| 32 | -49.6 | -48.9 | -50.2 | 63.7 |
| 36 | -52.4 | -51.4 | -53.8 | 71.6 |

The second review asked whether tails could collapse at ss, -40 C while the supply current still passes. `make study` also runs the plain deck with an nfet_01v8 pair in place of nfet_01v8_lvt (plain_std, made from plain.sp) at 20 uA a side, at tt, ss and ss_cold. The pair's source falls from 0.211 V at tt to 0.158 V at ss_cold, as the review said, and the tails (W/L 16/2) keep 0.047 V above V_dsat there while the supply current passes at 39.7 uA. Tails at gm/ID 12, with V_dsat near 0.16 V, would be in triode at that point, and only a bench that measures headroom or HD3 there would show it. That variant is far from the hd3 row anyway (-38 to -41 dB), and at ss its gate cannot reach 100 uS below the 1.62 V supply (87.7 uS at 1.62 V), so `make study` ends with an error for it too.

## Choice

The fvf stage is drawn. It holds HD3 at -54.2 dB or better at all nine points while drawing 35.9 uA, which leaves 24 uA of the 60 uA for the bias reference, the replica loop, the DAC and the CMFB, and 17.7 uA at low sheet resistance.

- The plain pair needs 72 uA before the rest of the block is counted, and still misses -50 dB at high sheet resistance. DR-1 holds for it.
- The reuse stage meets HD3 at every point at 39 uA, but it needs pfet_01v8_lvt, which the cell's device set does not hold, and its pair has 0.022 V of margin at ff_hot. With pfet_01v8 (reuse_std) the pfet tails leave saturation at every point, because a pfet_01v8 source must sit more than 1 V above the 0.9 V input, and at ss_cold the pfet half carries nothing.
- The fvf stage has the most headroom on its current sources and loads (0.568 V or more), since its outputs are mirror drains at 0.9 V. Its thin spots are the follower at ff_hot (0.069 V), where HD3 is worst, and the feedback device at ss_rlow (0.054 V).

## Where fvf loses linearity

The deck also prints the HD3 of the voltage across the degeneration and of the feedback current. At ff_hot they are -51.9 and -52.3 dB against -54.2 dB at the output, so the follower loop sets HD3 there as M1 nears the edge of saturation. At ss_cold they are -66.5 and -67.5 dB against -55.4 dB, so the output mirror sets it, with M2's drain at 0.29 V against 0.9 V at M3. On the drawn cell the DC transfer gives -66.7 dB at tt while the 100 kHz FFT gives -63.3 dB, so about 3 dB of the HD3 at 100 kHz is dynamic (tests/core_methods.test).

## The stage re-sized

The drawn fvf stage missed the offset row (DR-11), and it was re-sized with the follower on nfet_01v8, the follower sources and loads long, and the mirror ratio at 3 (doc/ota_degen_core.md). study/input_stage/core.sp is the fvf bench with the cell taken from a netlist by `-cell` in place of a copy inside the deck, a 64-point DFT of the DC transfer beside the 100 kHz FFT, and the headroom taken from the operating-point tables with `-roles benches/core_roles.tcl`. `make study` runs it at the nine points on the re-sized cell and on study/input_stage/core_before.spice, the sizes of the fvf rows above, with that cell's bias set by `-set`. The tables are in the core note. study/input_stage/triode.sp measures the follower and one degeneration device of the cell as it now stands, which since the tuning study (doc/tuning_study.md) is a native nfet_03v3_nvt. The runner also knows tt_cold and tt_hot, which it runs only when they are named, for that study.

## Not run

Mismatch, noise, input capacitance and large-signal steps were not run in the study. The headroom is taken at the trough only, which for these symmetric stages gives the same figure as at the peak.
