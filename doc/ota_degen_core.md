# ota_degen_core

ota_degen_core is the input stage of ota_degen: a flipped voltage follower on each side, with the degeneration between the two follower sources and the signal current mirrored out at a ratio of 6. It was chosen by the input stage study (doc/input_stage_study.md) because it holds HD3 well below -50 dB on 36 uA. The sizer will re-size the cell in a later step. The sizes below come from the hand calculation in this note.

## Circuit

On each side the nfet_01v8_lvt follower M1 carries a fixed current I_B from the pfet source IB. The feedback device M2 closes the follower's loop and sinks I_B plus the current through the degeneration, so the follower's source s1 tracks its gate and the loop holds the voltage across the degeneration to the input difference times the follower gain A_f. The degeneration is two series nfet_01v8_lvt devices in triode between s1a and s1b, their gates on vdeg. M3 shares M2's gate and source and copies M2's current to the output at a ratio of k = 6, and a pfet load on each output supplies k I_B. The current leaving outp rises with v(inp), as the project's definition of Gm requires.

| port | role |
|---|---|
| inp, inn | inputs, common mode 0.9 V |
| outp, outn | output currents, held at 0.9 V by the bench or the CMFB |
| vdeg | gate of the degeneration devices, from the replica loop in ota_degen |
| vbp | gate of the follower sources and the loads, from a pfet diode carrying 2.5 uA with the follower source's size |
| vdd, vss | supply |

| device | type | W / L (um) | fingers | current at tt |
|---|---|---|---|---|
| xm1a, xm1b (follower) | nfet_01v8_lvt | 8 / 0.5 | 4 | 2.5 uA |
| xiba, xibb (follower source) | pfet_01v8 | 10 / 2 | 5 | 2.5 uA |
| xm2a, xm2b (feedback) | nfet_01v8 | 2 / 3 | 1 | 2.5 uA |
| xdega, xdegb (degeneration) | nfet_01v8_lvt | 2 / 6 | 1 | signal only |
| xm3a, xm3b (output mirror) | nfet_01v8 | 12 / 3 | 6 | 15.5 uA |
| xloadp, xloadn (load) | pfet_01v8 | 62 / 2 | 31 | 15.5 uA |

## Hand calculation

The device figures come from study/input_stage/triode.sp, run by `make study` on 2026-12-25 at tt: the W 2 L 6 nfet_01v8_lvt at a source of 0.35 V has mu C_ox = 259 uA/V^2 and V_T = 0.517 V, and the W 8 L 0.5 follower at 2.5 uA has a gain of A_f = 0.860 over the 100 mV input swing. The follower gain is below 1 through the body effect, since the loop holds M1's current and hence its V_GS - V_T while V_T rises with the source.

- Gm. The loop puts A_f v_id across the degeneration, the degeneration current flows in M2, and M3 copies it k times, so Gm = k A_f / R_deg. For Gm = 100 uS and k = 6, R_deg = 6 x 0.860 / 100 uS = 51.6 kOhm, or 25.8 kOhm a device.
- Degeneration gate. In deep triode R = L / (mu C_ox W (V_GS - V_T)), so V_GS - V_T = 6 / (259e-6 x 2 x 25.8e3) = 0.449 V. With the sources at 0.35 V the gate sits at 0.35 + 0.517 + 0.449 = 1.32 V. The tuned gate on the schematic is 1.300 V at tt, 1.3 % lower. Most of the difference is the mirror, which runs at 6.19 rather than 6 (below); with k = 6.19 the same steps give 1.303 V.
- Follower current. The peak current through the degeneration is Gm v_pk / k = 100 uS x 0.1 V / 6 = 1.67 uA. I_B = 2.5 uA, 1.5 times that, keeps M2 above 0.8 uA at the peak.
- Output current. Each output carries k I_B = 15 uA at rest and swings by the 10 uA peak of Gm v_pk. The mirror drains sit at 0.9 V and M2's drain near 0.35 V, so M3 runs a few percent above ratio. The loads therefore take 31 fingers against the 5 of a follower source, so that the outputs leave little common-mode current for the CMFB.
- Supply current. 2 x 2.5 uA + 2 x 2.5 uA x 31 / 5 = 36.0 uA. The schematic draws 35.9 uA at tt.
- Headroom. s1 = 0.9 V - V_GS1 sits near 0.35 V, and d1 = V_GS2 near 0.73 V. M1 then has V_DS near 0.38 V and M2 near 0.35 V, each above its V_dsat by 0.1 to 0.2 V. The current sources and loads have 0.5 V or more, because the outputs are mirror drains at 0.9 V.

The hand calculation does not predict HD3. The study showed that the follower loop sets HD3 at fast and hot corners and the output mirror at slow and cold ones, and tests/core_methods.test checks the benches' HD3 against the cell's DC transfer.

## Results

The benches are benches/core_gm.sp (Gm after the degeneration gate is tuned by bisection to 100 uS, and the supply current), benches/core_hd3.sp (HD3 at 100 mV peak differential, 100 kHz, with the same tuning), benches/core_bias.sp (bias and headroom from device probes, on the schematic only) and benches/core_margins.sp (the operating point of every device, from which benches/core_margins.tcl takes the headroom on either netlist, each extracted finger taking the role of the schematic device with its model, gate and channel nets). The bench supplies the bias from a pfet diode carrying 2.5 uA and holds the outputs at 0.9 V. All figures come from `make core` run on 2026-12-25, which runs `signoff sim` on the schematic (build/core/schematic) and on the netlist extracted from the layout with parasitic R and C (build/core/extracted).

| figure | view | tt | ss | ff |
|---|---|---|---|---|
| Gm (uS) | schematic | 99.999 | 99.996 | 100.01 |
| | extracted | 99.992 | 100.01 | 99.998 |
| vdeg (V) | schematic | 1.3001 | 1.5162 | 1.154 |
| | extracted | 1.3058 | 1.5301 | 1.156 |
| HD3 (dB) | schematic | -63.3 | -61.8 | -63.1 |
| | extracted | -62.4 | -60.8 | -61.1 |
| idd (uA) | schematic | 35.93 | 35.94 | 35.88 |
| | extracted | 35.06 | 34.78 | 35.42 |
| output common-mode current (uA) | schematic | -0.02 | -0.37 | 0.39 |
| | extracted | 0.45 | 0.45 | 0.40 |
| least headroom of sources, mirrors and loads (V) | schematic | 0.692 | 0.578 | 0.736 |
| | extracted | 0.692 | 0.578 | 0.734 |
| follower M1 V_DS - V_dsat (V) | schematic | 0.202 | 0.151 | 0.253 |
| | extracted | 0.195 | 0.143 | 0.249 |
| feedback M2 V_DS - V_dsat (V) | schematic | 0.098 | 0.073 | 0.121 |
| | extracted | 0.100 | 0.074 | 0.124 |
| mirror ratio M3/M2 | schematic | 6.19 | 6.27 | 6.09 |

The headroom figures are the worse of the input's trough and peak, which agree within 0.3 mV for this symmetric stage. On the schematic the tables of core_margins give the margins that core_bias probes, within 1 mV (tests/core_methods.test). `signoff run signoff/ota_degen.toml` holds the extracted figures to the stretch rows core_gm (99 to 101 uS), core_idd (at most 40 uA, the stage's share of the block's 60 uA) and core_hd3 (at most -50 dB). The crossings and the bias spread of the kit's resistor corners were run in the input stage study only.

## Second methods

tests/core_methods.test runs core_gm and core_hd3 at tt on the schematic, then a DC sweep of the same cell over +/- 100 mV at the tuned gate (tests/cases/core/transfer.sp). The .ac Gm must lie within 2 % of the DC slope at zero input. The HD3 bench, run with its signal slowed to 1 kHz, must lie within 1 dB of the third harmonic of an odd quintic fit of the DC transfer. On 2026-12-25 the slope was 100.002 uS against 99.999 uS, and the fit gave -66.7 dB against -66.7 dB from the FFT at 1 kHz. At 100 kHz the FFT gives -63.3 dB, so about 3 dB of the HD3 at the specified frequency comes from the cell's dynamics. The same test runs core_bias and takes V_DS of the follower and of the feedback device from node voltages, so that the V_dsat each printed margin implies must lie between 0.02 V and V_DS, which a margin of the wrong sense cannot.

## Layout

layout/ota_degen_core.tcl reads the cell's netlist and draws it in Magic with the kit's device generators, in fingers of 2 um. The follower pair is a common-centroid array (ABBA over BAAB) with a dummy at each end of each row, inside a p-tap guard ring on vss. Devices of one size that share a gate and a terminal are drawn as one interdigitated array: the degeneration pair shares one diffusion at its middle node, and the follower sources and the loads alternate their drains along their arrays. The other nfets sit in a row beside the pair, the pfets in one n-well above a routing channel, and vdd and vss run on metal 3. Every port is labelled on metal in the top cell. The drawn area is 3396.5 um2 (signoff's figure ota_degen_core.area_um2).

checks/guard_ring.py finds the follower pair by the gates on inp and inn and fails unless a closed p-tap ring on vss encloses all of them. `signoff run` passes drc, lvs and pex on the cell and runs the planted fault guard_ring_removed, which empties the ring's procedure and must make the check fail. signoff runs its original check for cell libraries only, so checks/original.py stands in (`make original`). It compares diffusion, poly and met1 of the cell with every cell of sky130_fd_sc_hd and sky130_fd_pr under the eight orientations, and on 2026-12-25 it found none equal to ota_degen_core.

## Weaknesses

- M2 is the tightest device: 0.073 V above V_dsat at ss, and 0.054 V at ss with the bias 18 % high (study point ss_rlow).
- At 100 kHz about 3 dB of HD3 comes from the cell's dynamics, which the DC transfer does not show. The margin to -50 dB is 10.8 dB at ss after extraction and 4.2 dB at the worst study point on the schematic (ff_hot).
- M2 and M3 of a side are drawn as separate arrays, so their 6 to 1 ratio is exposed to gradients between the two arrays.
- The extracted cell draws 0.5 to 1.2 uA less than the schematic, and its outputs take 0.40 to 0.45 uA of common-mode current where the schematic's take -0.37 to 0.39 uA. A one-off operating point of the extracted netlist of `make core` at tt, with node voltages printed (the deck is not kept), shows why: the vdd wiring drops 1 to 2 mV at the pfet sources (35 uA through about 56 ohm), while the bench's bias diode sits on its own supply, and 2 mV of gate drive is 3 % of the follower current at this inversion level. In the block the bias diode must sit on the cell's own vdd beside the sources, and the vdd strap over the pfet row wants widening. The CMFB must absorb what remains.
- The cell is a strip of 182 um by 18.7 um, set by the 62-finger load array in one row. The block's layout will want the loads folded into more rows.
- Mismatch, noise and offset were not simulated. The degeneration gate must reach 1.53 V at ss after extraction, 90 mV below the 1.62 V supply, which the replica loop of ota_degen has to drive.
