# Sizer

`fs::size ota -topology T ...` sizes one of the four transconductors of the thesis chapter "Design of operational transconductance amplifiers" (chapter 2), prints a short table of devices and predicted figures, keeps the design as a Tcl dict under build/designs/ and returns its name. Pass 1 is the chapter's square-law design. Pass 2 keeps its topology and bias choices, sizes every device from gm/ID tables of the kit swept in ngspice, solves the large-signal transfer on those tables and adjusts the free choices against Gm and HD3. Pass 2 prints its figures beside pass 1's. `-passes 1` stops after pass 1. For degen, pass 2 also sizes the drawn stage by its own rules, and keeps it when it meets the request (see "Sizing the drawn stage").

    lappend auto_path tcl
    package require faradsizer
    fs::size ota -topology degen -gm 100u -vin_pk 100m -hd3 -50 -ibias 20u -lmin 1
    fs::size ota -topology crossed -gm 100u -ratio 2

## Terms

The chapter writes its single-output OTA of section 2.3 with I_P as the whole tail and Gm as the transconductance of both mirrored halves. We use one side's current and one output's Gm everywhere, as in the definitions of the project. In these terms a pair of side current I_P carries

    I_o = sqrt(beta I_P) dV sqrt(1 - beta dV^2 / (4 I_P))

out of each output, which is eq. 2.18a. The chapter's eq. 2.3 and 2.5c come out of it with I_P doubled and Gm halved, and eq. 2.28 at R = 0 gives the same Gm. A test holds the two forms together (`sizer-basic-is-degen-at-zero`). Beta follows the chapter, I_D = beta (V_GS - V_T)^2, so W/L = 2 beta / (mu C_ox).

## Options

| option | meaning | default |
|---|---|---|
| `-topology` | basic, crossed, degen or adaptive | required |
| `-gm` | Gm of one output (S, SPICE suffixes) | required |
| `-ibias` | I_P of one side; I_P1 for crossed, the quiescent I_P' for adaptive (A) | 20u |
| `-vin_pk` | peak of dV (V) | required for degen, else half the square-law range |
| `-hd3` | HD3 in dB at v_pk | required for degen, else only compared |
| `-ratio` | I_P1/I_P2 of the crossed pairs | required for crossed |
| `-lmin` | L of every device (um); for the drawn stage, the least L of its 1.8 V devices and the follower's L | 1 |
| `-stage` | degen only: pair, fvf, or both when not given | both |
| `-kit` | process kit | sky130 |
| `-passes` | 1 for square law only, 2 for square law and then the tables | 2 |

Every request is checked before anything is sized, and pass 1 writes no file. A bad request stops with one line that names the option and the reason, and `tclsh` exits non-zero. The cases are in tests/cases/sizer/bad_requests.txt: an unknown topology, block or kit (the made-up kit nokit), a missing or garbled value, an option given twice, Inf, a plain unit slip (`-gm 100` is 100 S, `-vin_pk 100` is 100 V), a positive HD3, an L outside the fitted constants, a ratio of 1. The output amplitude over one side's current, u = Gm v_pk / I_P, must stay below 1, since one side cuts off there (`-ibias 10u` and `-ibias 8u` on the user's degen request fail), and u above 0.8 gives a warning.

## Topologies

| topology | chapter | sized from | devices |
|---|---|---|---|
| basic | 2.3, eq. 2.3, 2.5c | beta = Gm^2 / I_P | m1, m2 |
| crossed | 2.3.3, eq. 2.9 to 2.11 | beta1/beta2 = ratio^(1/3), then beta1 from Gm = sqrt(beta1 I_P1) - sqrt(beta2 I_P2) | m1a, m1b (pair 1), m2a, m2b (pair 2) |
| degen | 2.4.2, eq. 2.25 to 2.28 | u, then N = 1 + I_P R / V_eff from the HD3 asked, V_eff = I_P / (Gm N), R = (N - 1) V_eff / I_P | m1, m2, and m3, m4 for R |
| adaptive | 2.3.4, eq. 2.12 to 2.16 | beta = Gm^2 / I_P', beta' = beta / 2, beta56 = 2 beta' = beta, V_CM - V_T = sqrt(I_P' / beta56) | m1, m2, m5, m6 |

The square-law range is the dV at which one pair cuts off: sqrt(2 I_P / beta) for a pair, the lesser of the two for crossed, sqrt(2) V_eff + R I_P for degen (eq. 2.25 at I_o = I_P) and 2 sqrt(I_P' / beta) for adaptive. It is the chapter's sqrt(I_P / beta) with the tail for I_P. For basic the range lies at u = sqrt(2), for adaptive at u = 2 and for degen at u = 1 + (sqrt(2) - 1) / N, so the u check stops a request before the range does. Only for crossed, whose pair 2 cuts off first, is a `-vin_pk` refused by the range itself.

Notes on each topology:

- **basic.** HD3 = beta v_pk^2 / (32 I_P), which is eq. 2.5c with a tail of 2 I_P.
- **crossed.** The cubic term cancels by eq. 2.10, so HD3 comes from the fifth and higher odd terms of eq. 2.9 carried on (the binomial series of each pair, to the 23rd power). The cubic term is left out of that sum on purpose. The prediction then rests on the cancellation and not on the sizes, so sizes that break eq. 2.10 give a prediction that simulation will miss (DR-8). Pass 1 also prints the cancellation gain, the HD3 of a basic pair of the same Gm on the same total current (I_P1 + I_P2 a side) over the crossed HD3.
- **degen.** HD3 = u^2 / (32 N), eq. 2.27 corrected as below. A request whose HD3 is met with N below 1 gets R = 0, which is the basic pair. The chapter's figure 2.16a is not in our copy, and the text only says that two coupled MOS devices lie between the sources. We take the MOS-degenerated cell of Krummenacher and Joehl: M3 and M4 side by side between the two sources, the gate of M3 on one input and that of M4 on the other. Each sits in triode at the pair's overdrive, so 1/R = 2 (2 beta_r V_eff). Pass 2 first read the figure as two devices in series, each gate on its own side's input. On the kit's tables that reading gave HD3 no better than -36 dB at tt at any pair width for the user's request (pass 2 of that request in a run on 2026-12-25, not kept), because the series resistance of the two devices rises with dV^2 and compresses the transfer further. Side by side, the devices cancel the pair's cubic term at one ratio of widths (-66 dB at tt for a 40 um pair in a one-off probe at tt, not kept).
- **adaptive.** The tail is 2 I_P' + beta' dV^2, from M5 and M6 (eq. 2.16), and the cubic term vanishes at beta' = beta / 2. With the gates of eq. 2.14 the two devices give beta56 (V_CM - V_T - dV/2)^2 + beta56 (V_CM - V_T + dV/2)^2, so beta' = beta56 / 2 and M5 and M6 need beta56 = beta (see the errata). Square law then predicts no third harmonic within the range, and the table says so.

Pass 1 prints a warning for any pair whose square-law gm/ID, 2 / V_ov, is above 10 /V (V_ov below 0.2 V, an inversion coefficient near 10 at 27 C). Such a pair is in moderate or weak inversion, where square law overstates gm/ID and understates HD3, and pass 2 must decide.

## Device constants

W/L comes from mu C_ox of sky130_fd_pr__nfet_01v8 at the request's L, linear in L between the points of tables/sky130/squarelaw.csv. That file is written by tables/sky130/fit_squarelaw.tcl (`make squarelaw`). It sweeps V_GS at |V_DS| 0.9 V, V_SB 0, W 2 um, tt and 27 C for nfet_01v8 and pfet_01v8 at 13 lengths from 0.15 to 8 um. It then fits sqrt(I_D) with a straight line over V_T + 0.15 V to V_T + 0.45 V, refitted until V_T settles. At L 1 um the nfet gives 217.4 uA/V^2 and 0.569 V, and the pfet 60.8 uA/V^2 and 0.954 V. The fit error is 0.4 % to 1.5 % rms over the window. Against a direct .op at V_T + 0.3 V and L 1 um, the fitted law is 0.45 % low for the nfet and 0.45 % high for the pfet (`lawfit-op-nfet`, `lawfit-op-pfet` in tests/lawfit.test). CI rebuilds the file under build/ in `make build`, and signoff's rebuilt check and `lawfit-rebuild` hold the committed copy to it byte for byte.

The fit ignores the body effect of the pair, whose sources sit above the substrate, and the short-channel pfet at L 0.15 um gives effective figures (|V_T| falls from 0.73 V at 0.18 um to 0.61 V).

## Errata of the chapter

Each is shown by a test in tests/sizer_pass1.test.

| equation | as printed | as used | test |
|---|---|---|---|
| 2.1b | I_D2 = I_P/2 + beta dV sqrt(...) | minus sign, so I_D1 + I_D2 = I_P | `sizer-eq-2.1b`: the sum holds at four dV with the minus sign, and misses by more than 1 % at each with the plus |
| 2.5c | HD3 = (1/2)(a3/a1) dV^2 = beta dV^2 / (16 I_P) | the right-hand member | `sizer-eq-2.5c-numeric`: a cubic fit of the exact transfer at 5 mV agrees with the right-hand member within 2 %, and the middle member is twice it |
| 2.27 | HD3 = (I_o/I_P)^2 / (8 N) | (I_o/I_P)^2 / (32 N) at output amplitude I_o | `sizer-eq-2.27-numeric`: a cubic fit of eq. 2.25 solved exactly at u = 0.05, N = 2.47 agrees within 2 %, and the printed form is 4 times off |
| 2.3, 2.5c, 2.13 | I_P is the whole tail | one side's current | `sizer-basic-is-degen-at-zero` |
| 2.16 | I_P = 2 beta56 (V_CM - V_T)^2 + beta56 dV^2, so beta' = beta56 | beta56 dV^2 / 2, so beta' = beta56 / 2 and the tail devices need beta56 = beta | `sizer-eq-2.16-numeric`, and `pass2-squarelaw-adaptive` in tests/pass2.test: on a square-law table the tail of beta56 = beta cancels the cubic term (below -60 dB), the printed form leaves -48.7 dB (the same comparison run outside the test on 2026-12-25) |

The middle member of eq. 2.5c is not in the errata of the reference copy. For a cubic, the third harmonic over the fundamental is (1/4)(a3/a1) v^2, and the chapter's right-hand member agrees with that.

Two further tests hold the cancellations to a numerical expansion that does not call the sizer's equations. `sizer-crossed-cancels` fits the transfer of pass 1's own crossed sizes at ratio 2 and 4, and its cubic coefficient is under 1 % of one pair's (DR-8). `sizer-adaptive-cancels` finds the cubic term gone at beta' = beta/2 and not at beta/4 or beta. The crossed HD3 and cancellation gain are checked against a 64-point DFT of the exact transfers at 40 mV within 1 % and 2 % (`sizer-crossed-hd3-dft`).

## The user's requests

From `tclsh tests/all.tcl sizer_pass1.test` and the commands above, run on 2026-12-25 with the committed constants:

| request | pass 1 |
|---|---|
| degen, 100 uS, 100 mV, -50 dB, 20 uA, L 1 um | u = 0.5, N = 2.47, V_eff 81.0 mV, R 5.95 kOhm; m1, m2 beta 3052 uA/V^2, W 28.1 um; m3, m4 W 4.77 um; HD3 -50.0 dB; range 233.5 mV |
| crossed, 100 uS, ratio 2, 20 uA, L 1 um | beta1 3652 and beta2 2898 uA/V^2 (W 33.6 and 26.7 um); range 83.1 mV; HD3 -67.3 dB at 41.5 mV; cancellation gain 2.9 dB |

Both are flagged as outside square law. The degen pair needs gm/ID 24.7 /V, the crossed pairs 27.0 and 34.0 /V. At these gm/ID a real pair follows a tanh law more nearly than a square law, which pass 2 must take into account (DR-1, DR-7).

In square law the crossed pair gains little over a basic pair on the same current. The gain is 2.9 dB at half the range and -0.8 dB at 50 mV (`-vin_pk 50m`). At ratio 2 pair 2 cancels 63 % of pair 1's Gm, so the pairs need V_eff of 74 and 59 mV for 100 uS, while the basic pair on the same 30 uA a side runs at 300 mV. The check against simulation (DR-8) will be held to these small gains.

## Tables

Pass 2 reads one table a device and corner, written by tables/sky130/sweep.tcl (`make tables`). There are nine: nfet_01v8, pfet_01v8 and nfet_03v3_nvt, each at tt, ss and ff (tables/sky130/nfet_01v8_tt.csv and so on). The generator runs one ngspice deck a device and corner through sky130.lib.spice, so the models load nine times in all, with a pool of workers and one thread a run. Because the models are binned in W, each device is swept as one finger of a fixed width, and a layout drawn from these sizes must use fingers of that width. That is 2 um for nfet_01v8 and pfet_01v8. Pass 2 gives its widths unrounded, and it does not yet flag a width that is not a whole number of 2 um fingers. The nfet_03v3_nvt is swept at W 1.8 um, the width of the drawn stage's degeneration string, and the first line of its files says so. Each row holds I_D/W, gm/ID, gm/gds, V_T and the gate capacitance per um. For the pfet every voltage and the current are magnitudes in the source's frame, so its table reads like an nfet's.

A table holds a saturation grid (s), a triode grid around V_DS = 0 (t), or both, and each grid has lengths and V_SB nodes of its own:

| table | grid | L (um) | V_SB (V) | V_DS (V) | V_GS (V) |
|---|---|---|---|---|---|
| nfet_01v8 | s | 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3.55, 4 | 0, 0.2, 0.4, 0.6 | 0.05, 0.1, 0.2, 0.3, 0.4, 0.9, 1.4 | 0 to 1.8 in 50 mV steps |
| nfet_01v8 | t | 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 4 | 0, 0.2, 0.4 | -0.2 to 0.2 in 5 mV steps | 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.8, 0.95, 1.15, 1.45, 1.8 |
| pfet_01v8 | s | 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 4, 6, 9 | 0, 0.2, 0.4 | 0.05, 0.1, 0.2, 0.4, 0.9, 1.4, 1.8 | 0 to 1.8 in 50 mV steps |
| nfet_03v3_nvt | t | 0.9 | 0 to 0.6 in 0.1 V steps | -0.05 to 0.05 in 5 mV steps | 0 to 1 in 50 mV steps |

The drawn stage (designs/ota_degen/ota_degen_core.spice) added these grids (DR-25):

- L 3.55 um in the nfet's s grid, for the feedback device M2 and the mirror M3.
- V_SB 0.6 V in the nfet's s grid, because the follower M1 (nfet_01v8, L 1 um) has its source at up to 0.414 V at ss, past the 0.4 V node. The t grid keeps V_SB 0 to 0.4 V.
- L 6 and 9 um in the pfet's grid, for the output loads and the follower's current sources.
- V_DS 0.3 V in the nfet's s grid, because the feedback device M2 sits in the knee of saturation (V_DS 0.29 to 0.41 V against a V_dsat of 0.21 V). Between the old nodes at 0.2 and 0.4 V the Hermite along V_DS read its current 0.22 % high, and that error moved with the signal, so the fvf solve's DC HD3 came out at -62.9 dB at tt against the bench's -73.7 dB at 1 kHz. With the node it reads -73.1 dB.
- V_SD 1.8 V in the pfet's s grid, because the follower sources reach V_SD 1.61 V at the peak at ff and the bench's vbp diode sits at 1.46 V at tt, both past the old 1.4 V node. The series resistances are read at V_DS 0.9 and 1.4 V for every device, since at 1.8 V the nfet's drop no longer agrees with them to 1e-4.
- The nfet_03v3_nvt triode table, for the four series devices of the degeneration at L 0.9 um. At the stage's bias they sit at V_GS 0.33 V (ff), 0.43 V (tt) and 0.58 V (ss), with their sources at V_SB 0.26 to 0.42 V and V_DS within +/- 25 mV. The tuning window of 80 to 121 uS moves V_GS by about 0.2 V either way.

The pfet lost its triode grid, since no form puts a pfet in triode, and its rows pay for the new ones.

We chose the native device's steps against ngspice .dc sweeps of the same device at 11 off-grid V_SB values, 13 V_DS values within +/- 25 mV and V_GS in 11.3 mV steps, at each corner (a probe on 2026-12-26, not kept). Over the stage's region (V_GS within 0.2 V of the corner's bias, V_SB 0.2 to 0.45 V, |V_DS| above 1 mV) the worst error of I_D was:

| V_GS step | V_SB step | rows a corner | tt | ss | ff |
|---|---|---|---|---|---|
| 50 mV | 0.1 V | 3,087 | 0.017 % | 0.005 % | 0.080 % |
| 50 mV | 50 mV | 5,733 | 0.017 % | 0.005 % | 0.111 % |
| 25 mV | 0.1 V | 6,027 | 0.020 % | 0.005 % | 0.052 % |
| 0.1 V | 0.1 V | 1,617 | 0.063 % | 0.005 % | 0.43 % |
| 0.1 V | 50 mV | 3,003 | 0.063 % | 0.005 % | 1.72 % |

The coarse V_GS step misses at ff, where the low end of the window lies near threshold, and the finer steps gain nothing that the 0.2 % test can see. We took 50 mV and 0.1 V, which left about 520 kB of the budget free before the drain nodes at 0.3 and 1.8 V took most of it. The slope of I_D with V_SB, taken over 10 mV, agrees with the same sweeps within 0.5 % at every corner with the 0.1 V step (0.74 % at ff with 50 mV). Below |V_DS| = 1 mV and in weak inversion the 5 mV V_DS step misses by up to 5.7 % (ff, V_GS 14 mV, V_DS -0.1 mV), where the current is nearly zero.

| file | rows | bytes |
|---|---|---|
| nfet_01v8_tt.csv | 45,416 | 2,482,855 |
| nfet_01v8_ss.csv | 45,416 | 2,476,186 |
| nfet_01v8_ff.csv | 45,416 | 2,494,778 |
| pfet_01v8_tt.csv | 9,324 | 490,318 |
| pfet_01v8_ss.csv | 9,324 | 487,374 |
| pfet_01v8_ff.csv | 9,324 | 495,831 |
| nfet_03v3_nvt_tt.csv | 3,087 | 171,674 |
| nfet_03v3_nvt_ss.csv | 3,087 | 173,763 |
| nfet_03v3_nvt_ff.csv | 3,087 | 170,535 |
| total | 173,481 | 9,443,314 |

These are the figures that the generator prints (`tclsh tables/sky130/sweep.tcl -jobs 4` at 69495e2, 2026-12-26). The generator refuses to write the tables above 9,500,000 bytes together, which keeps them under the 10 MB that the repository allows. The steps were set by that budget and by the 0.2 % test below. A V_GS step of 10 mV over every grid would take about 11 times the rows. The nfet's triode grid starts at 0.3 V, because the degeneration devices of the degen topology sit near the pair's own V_GS, which is below 0.5 V for a wide pair in weak inversion. With the grid starting at 0.4 V, pass 2 of the user's degen request at L 4 um left the tables at its first width (`pass2-degen-long` in tests/pass2.test now runs that request).

For V_DS below zero the model works with source and drain exchanged. The generator turns the model's gm, gds and gmbs into the derivatives in the table's own frame, and it corrects them for the source and drain series resistances, which the model's figures leave out (up to 17 % at L 0.15 um). The resistances are read from the drop to the inner nodes at the two points of highest V_GS and V_DS of the s grid, or of the t grid for the native device, which has no s grid. At V_DS = 0 the current is written as zero and gm/ID as the mean of the rows at -5 and +5 mV, which is its limit there. V_T at negative V_DS is the model's own, that of the exchanged device.

The tables are read by tcl/faradsizer/tables.tcl. A point is read from the t grid when that grid holds its V_GS, V_DS, L and V_SB, and from the s grid otherwise. So an nfet at V_DS 0.1 V reads the s grid at V_SB above 0.4 V or at L 3.55 um. Along V_GS each interval is a cubic Hermite piece whose end slopes are the tabled gm/ID, limited so that the curve stays monotone. It is taken on ln|I_D| or on I_D, whichever is nearer a quadratic over the interval (for a quadratic the secant equals the mean of the end slopes), so ln|I_D| below threshold and often I_D in strong inversion. Along V_DS the triode grid uses a monotone cubic on its 5 mV nodes, and the saturation grid, whose nodes lie far apart, a cubic Hermite whose end slopes are the tabled gds (gm/ID times I_D over gm/gds). Along V_SB it uses a monotone cubic on ln|I_D|, because the body effect is exponential below threshold. `lookup` gives gm/ID as the slope of the interpolated ln|I_D|. A point outside every grid, or an L that is not tabled, is an error that names the file and the tabled range, and the grid where the grids differ on that axis. A missing, garbled or truncated table is an error named by file and line.

The node at V_SB 0.6 V moves the nfet's saturation readings between V_SB 0.2 and 0.4 V, because the slope of the cubic at 0.4 V now comes from both neighbours instead of the one-sided end form. The pair's sources sit at 0.25 V, so pass 2's figures moved with it. These are some of the figures of `tclsh tests/pass2.test`, `tclsh tests/notch.test` and `tclsh tests/compare.test` before and after the new tables, both run on 2026-12-26. The drain nodes at 0.3 and 1.8 V, added after, moved none of them (the same procedures run once more at 69495e2), since the pairs' drains sit at V_DS 0.9 V:

| figure | before | after |
|---|---|---|
| peak gm/ID at L 1 um, V_DS 0.9 V, V_SB 0.25 V (`pass2-gm-id-peak`) | 28.906 /V at V_GS 0.34 V | 28.919 /V at V_GS 0.33 V |
| table solve against ngspice .dc, degen at tt (`pass2-against-ngspice`) | Gm -0.001 %, HD3 -52.11 against -52.10 dB | Gm -0.027 %, HD3 -52.06 against -52.10 dB |
| undegenerated pair at 100 uS, HD3 at ff (`pass2-undegenerated-user`) | -35.24 dB | -35.26 dB |
| user's degen request at L 1 um, best pair and held HD3 | 37.09 um, -43.9 dB at ff | 37.01 um, -43.9 dB at ss |
| user's degen request at L 4 um (`pass2-degen-long`) | 139.8 um, -42.89 dB at ss | 139.4 um, -42.86 dB at ss |
| Gm at code 16 against the closed form (`pass2-code-closed-form`) | 88.77 against 88.92 uS | 88.77 against 88.93 uS |
| user's crossed request, pairs | 85.70 and 68.05 um, Gm 100.66 uS | 86.45 and 69.71 um, Gm 100.61 uS |
| notch of the table solve (`notch-second-method`) | 1.3932 (-0.24 %) | 1.3924 (-0.30 %) |

tests/tables.test holds interpolated I_D of the committed tables to a direct ngspice .op at off-grid points within 0.2 %. Each comparison prints its figures, and those below come from `tclsh tests/tables.test` at 69495e2 on 2026-12-26:

| point | device, corner | V_GS (V) | V_DS (V) | V_SB (V) | L (um) | table against ngspice |
|---|---|---|---|---|---|---|
| triode near V_DS = 0 | nfet_01v8, tt | 0.975 | 0.0125 | 0.1 | 1 | +0.019 % |
| a pair's bias | nfet_01v8, tt | 0.525 | 0.65 | 0.3 | 1 | -0.0055 % |
| elsewhere | nfet_01v8, tt | 1.137 | 0.27 | 0.17 | 0.5 | -0.0005 % |
| string device | nfet_03v3_nvt, tt | 0.43 | 0.021 | 0.34 | 0.9 | +0.0001 % |
| string device | nfet_03v3_nvt, ss | 0.58 | 0.023 | 0.41 | 0.9 | -0.0003 % |
| string device | nfet_03v3_nvt, ff | 0.33 | -0.017 | 0.27 | 0.9 | +0.0001 % |
| feedback device M2 | nfet_01v8, tt | 0.72 | 0.33 | 0 | 3.55 | +0.0056 % |
| follower's source | pfet_01v8, tt | 1.46 | 1.07 | 0 | 9 | +0.001 % |

Before the 0.3 V drain node the feedback device missed by +0.224 %, in the knee between the nodes at 0.2 and 0.4 V, and the point called elsewhere, at V_DS 0.27 V, by -0.178 %. The point at a pair's bias moved from -0.0045 % to -0.0055 % with the V_SB node at 0.6 V.

The test also holds a square-law table of pass 1's constants to its law within 1e-4 at a dozen off-grid points. Three of those points and a monotonicity sweep miss, because that law has a hard corner at V_DS = V_ov which falls between grid nodes (listed in tests/misses, and in signoff/pending under sizer:tables:sky130). Where the two grids meet, at the triode grid's least V_GS and at V_DS = 0.2 V, the two interpolations do not join exactly (0.3 % at V_GS 0.4 V and V_DS 66 mV in a probe on 2026-12-25, not kept, when the triode grid started there). The same holds where the nfet's triode grid ends at V_SB 0.4 V. Small tables in tests/cases/tables hold the reader to a table of one grid and to grids of their own lengths and V_SB, and tests on the committed tables hold each new limit, read exactly at the limit and refused just past it.

A full sweep took 16.9 s with four workers (`time tclsh tables/sky130/sweep.tcl -jobs 4`) and 25.3 s on two cores (`time taskset -c 6,7 tclsh tables/sky130/sweep.tcl -jobs 2`), one run each at 69495e2 on 2026-12-26, the two-core run writing the same bytes. Because the sweep is that short, `make build` in CI rebuilds all nine tables under build/tables/sky130/, and signoff's rebuilt check holds the committed copies to them byte for byte.

## Pass 2

Pass 2 works in four steps on the topology of pass 1, with bench-side bias: ideal tails, the inputs at a common mode plus and minus dV/2, the outputs held, and every bulk at ground.

1. Each device keeps pass 1's gm/ID, 2 / V_ov, and its width is set from the table's current density at that gm/ID at tt. A gm/ID beyond the table's peak is taken at 95 % of the peak, with a note. The degeneration devices are set for pass 1's R from their channel conductance at V_DS = 0. The input common mode puts the pair's sources at 0.25 V at tt (0.35 V for adaptive, whose tail must stay in saturation), and the outputs are held 0.9 V above that.
2. The transfer is solved on the tables by damped Newton at each input, starting from the nearest solved input. A point whose residual is not below 1 nA after at most 50 iterations is an error, and so is a step that leaves the tables.
3. Gm and HD3 come from a least-squares cubic over 41 evenly spaced inputs from -v_pk to v_pk. HD3 is also taken from a 64-point DFT of the solved output for a sine of amplitude v_pk. Targets are held against the worse of the two, because a cancelled cubic leaves the fifth order, which the cubic's fit does not see.
4. The free choices are adjusted for at most 20 steps, with Gm within 2 % and HD3 at or below the request. Basic scales the pair for Gm, and compares HD3 only. A degen request that square law meets with no degeneration is sized as the basic pair, but its HD3 is then held at the worst of tt, ss and ff like any degen request, and a miss there is out of reach: pass 2 adds no degeneration of its own, so the error asks for a lower -hd3, which makes pass 1 size one. Crossed scales both pairs for Gm, and when an HD3 is asked and missed it moves pair 2 until the cubic coefficient is zero. Adaptive does the same with M5 and M6. Degen searches the pair's width on a logarithmic scale, doubling away from the start until HD3 rises again and then taking golden sections, while the degeneration is set at every corner for Gm, which is the work of the tuning code. HD3 is held at the worst of tt, ss and ff. A width whose solve leaves the tables, or whose pair cannot reach Gm at some corner, counts as a miss, and the search moves inward from it. When the steps do not meet both, pass 2 prints its best sizes and stops with an error that gives the best Gm and HD3 and the target out of reach.

The corners are those of the specification at their own temperatures (tt 27 C, ss 100 C, ff -40 C). With ideal tails I_P is the request's at every corner, so HD3 is held at whichever corner is worst, and the current budget at ss, 1.62 V and 100 C is left to the block's supply bench. The supply does not enter pass 2, as the outputs are held.

For degen, pass 2 then prints Gm at codes 0, 16 and 31 at tt, ss and ff. The replica loop holds the degeneration at R(code) = R16 (a + 16) / (a + code) whatever the transistors do, with R16 that of the tt sizing, so at each corner the degeneration width is set for R(code) at its own bias, and Gm is the small-signal slope of the solved transfer (at plus and minus 1 mV), as the gm rows of the specification measure it. The DAC offset a is the largest whole number for which code 0 stays at or below 85 % of Gm and code 31 at or above 115 % (the specification's window of 85 to 115 uS at 100 uS), each with 5 % margin, at every corner. A larger a gives finer steps. When no a holds, pass 2 says so and shows a = 1.

### Checks of pass 2

Each is in tests/pass2.test, which CI runs in `make test`.

| figure | second method | result |
|---|---|---|
| Gm and HD3 of the solve | a table of the square law with pass 1's constants (tests/cases/tables/squarelaw_nfet.csv), which must give pass 1's figures back | basic: Gm within 0.5 %, HD3 within 0.3 dB (-54.09 dB against -54.19 dB). Crossed at 100 uA and 150 mV: Gm within 0.5 %, HD3 by the DFT within 0.5 dB of pass 1 (-79.2 dB against -79.1 dB) and more than 6 dB below the basic pair. Adaptive: below -100 dB (-147.9 dB) |
| Gm and HD3 of the solve on the kit's tables | an ngspice .dc of the same degen circuit at tt (pair W 40 um, degeneration W 12 um, fingers of 2 um, tests/cases/pass2/degen_dc.sp), fitted with the same cubic | Gm -0.027 % apart, HD3 -52.06 dB against -52.10 dB on the nine tables (-0.001 % and -52.11 dB on the six before them). The test allows 0.2 % and 0.2 dB |
| Gm at a code | 1/Gm = 2/gm + R (1 + gmb/gm) with gm and gmb of the pair from the table, at code 16 and a = 20 | within 1 %. The form without the body term misses by more than 5 %, since the pair's sources move |
| DAC offset a | Gm at codes 0 and 31 at every corner for a and a + 1 | a holds both ends and a + 1 does not |
| sources at 0.25 V | a solve at dV = 0 | within 1 uV, and each side carries its I_P |

The tests hold the limits. The figures in the result column come from the same comparisons run outside the tests on 2026-12-25, and those of the kit's tables once more at 69495e2 on 2026-12-26.

A tail that the pair cannot carry, a garbled or missing table, an L between the tabled ones and a request that pass 2 cannot meet each give an error. No test reaches the 20th step of the adjustment, because every request tried stops earlier, at the widest pair, at a step that leaves the tables, or at the least HD3 over the pair's width.

On the square-law table the solve follows pass 1 down to the crossed pair's -125.5 dB at 40 mV (-130.4 dB by the cubic, -129.4 dB by the DFT), because the interpolation is exact there for a quadratic. On the kit's tables the floor that the interpolation leaves has not been measured.

### The user's requests in pass 2

From tests/pass2.test (`pass2-user-commands`, which keeps the output in build/tests/pass2/user_commands.txt), run at 69495e2 on 2026-12-26 on the nine tables:

| request | pass 2 |
|---|---|
| degen, 100 uS, 100 mV, -50 dB, 20 uA, L 1 um | HD3 out of reach with the current given. The best of 15 steps is a pair of 37.0 um with degeneration of 12.5 um at tt (17.8 um at ss, 9.1 um at ff). HD3 is -62.9 dB at tt by the cubic and -58.0 dB by the DFT, but -43.9 dB at ss and -44.0 dB at ff (the worse of cubic and DFT), where the cancellation of the side-by-side devices no longer holds. No DAC offset holds both code ends at every corner, because code 31 at ss reaches only 115.9 uS with a = 1 |
| crossed, 100 uS, ratio 2, 20 uA, L 1 um | met in 6 steps: pairs of 86.5 and 69.7 um, Gm 100.61 uS. HD3 is -38.5 dB at tt (-40.5 at ss, -35.9 at ff) at 41.5 mV, against pass 1's -67.3 dB. Pair 2 asked for gm/ID 34, beyond the table's peak of 28.9, and the cancellation of eq. 2.10 does not hold in weak inversion |

Pass 2 thus agrees with DR-1 and DR-7: the degenerated pair at 20 uA a side cannot hold -50 dB at 100 mV peak over the three corners. The tuning code would also need to move HD3's cancellation with the corner, which it does not.

### The drawn stage (fvf form)

The chapter's degenerated pair does not meet the user's degen request at ss and ff on 20 uA a side, while the drawn stage, a flipped voltage follower on each side with a native triode string, meets it on 18.4 uA a side. Pass 2 therefore evaluates the drawn stage itself from its netlist:

    set run [fs::fvf::run designs/ota_degen/ota_degen_core.spice]
    puts [fs::fvf::report $run]

`fs::fvf::read` reads the cell with the package's netlist reader (`fs::netlist::read_cell`) and checks every device against the tables, so a model without a table or an untabled L is an error that names the netlist's line. The circuit is the core benches' own. The inputs sit at 0.9 V plus and minus dV/2, the outputs are held at 0.9 V, and vbp comes from the benches' 4.6 uA into one finger group of the follower sources on a supply of its own. Every net inside the cell is an unknown, so both sides are solved together with the string's three inner nodes. A half circuit that holds the string's midpoint moved the DC HD3 by 8.3 dB at tt in the review probe (DR-23). Each device reads its own table at its own L, and a pfet reads its table in the source's frame.

The solve is damped Newton with a Jacobian built from each device's partial derivatives (four table reads a device), `fs::solve::stamped`. At each corner:

| figure | how |
|---|---|
| vdeg | tuned for the real part of Gm at 100 kHz to 100 uS within 1e-4, by regula falsi with the Illinois step, as core_gm does. The bracket starts at 0.6 and 0.9 V and widens in 0.1 V steps between 0.3 V and the supply. |
| Gm | small signal at 100 kHz about the quiescent point, from (G + jwC) v = -(b + jw b_q) with the gate capacitances below (`fs::solve::small_signal`) |
| supply current | the current that the cell draws from vdd at dV = 0, the bench's diode being on its own supply |
| HD3 | from one period of the output for dV = 100 mV sin(wt) at 100 kHz. `fs::solve::periodic` steps the same equations with the capacitor currents by second-order backward differences, 64 steps a period, one backward Euler step to start, from the DC point, until the state at the end of a period moves less than 0.1 uV from the last, in at most 8 periods. It settles in 2 at every corner. |
| HD3 at DC | the same equations at the sine's 64 sample points with no capacitor current |
| offset sigma | a 1 mV step in series with each device's gate at dV = 0, the change of output current over the DC Gm giving the offset per volt of threshold, times the threshold sigma of the kit's matching constants (`fs::mismatch::sigma_vt`), summed in quadrature as benches/offset_shares.tcl does with ngspice |
| least headroom | V_DS - 2 / (gm/ID) of every device outside the triode grid, at the trough, the quiescent point and the peak, the least over the corners |

Each device's tabled C_gg at the quiescent point lies between its gate and its source, or half to each side of the channel for a device in the triode grid. On d1 this gives 86 fF of M2's gate and 254 fF of M3's at tt, the 340 fF that lowers the follower loop's gain at 100 kHz. 64 steps a period read HD3 within 0.05 dB of 256 on a probe copy of the stage with L 4 um in place of its 3.55, 6 and 9 um (2026-12-26, not kept). A period limit that does not settle is an error, never the last samples.

From `fvf-compare-drawn` and `fvf-dc-against-1khz` in tests/fvf.test on the re-sized stage at 4150c29 on 2026-12-26 (build/tests/fvf/compare.txt and dc_against_1khz.txt):

| figure | tt | ss | ff |
|---|---|---|---|
| vdeg for 100 uS (V) | 0.7668 | 0.9512 | 0.6353 |
| supply current (uA) | 37.08 | 37.14 | 36.96 |
| HD3 at 100 kHz (dB) | -63.3 | -63.2 | -62.0 |
| HD3 at DC (dB) | -67.2 | -76.8 | -63.4 |
| offset sigma (mV) | 1.286 | 1.138 | 1.489 |

In the same run the least headroom is 26 mV, M2's at ss at the trough of its side, then 116 mV of the followers at ss. Before the re-size of M2 and M3 (at 69495e2) the same tests gave HD3 at 100 kHz of -64.1, -62.2 and -62.9 dB, HD3 at DC of -73.1, -74.0 and -65.1 dB, and 43 mV of headroom for M2: the narrower M2 costs about 6 dB of the quasi-static HD3 at tt and less than 1 dB at 100 kHz, where the dynamics set it. The fvf solve took 4.0 to 4.9 s a corner in a timing script at 4b08cbb (2026-12-26, not kept).

### Sizing the drawn stage (DR-22)

For `degen` pass 2 sizes two forms and prints both: the chapter's pair above (`-stage pair`) and the drawn stage (`-stage fvf`). With no `-stage` both run. The drawn stage is kept when it meets the request, else the pair when it does, and the command fails only when neither does, with each form's reason in its error. A form that misses is printed with its best figures. For the fvf form `-ibias` is the current of one side, follower and output branch together, so I_B (1 + k) must not exceed it. An `-ibias` below that is an error naming the least current, which on the user's request is 18.4 uA.

The designer's choices are options of `fs::size`, each with the drawn stage's value as its default:

| option | default | meaning and reason |
|---|---|---|
| `-k` | 3 | M3 over M2, in whole finger groups. For a fixed mismatch of M2, the gate on d1 grows as k + 1 and the follower's share of the offset as 1/k, and d1's capacitance adds the dynamic part of HD3, so the offset repair took the ratio from 6 to 3 (ota_degen_core note, section "Sizing for offset") |
| `-l_follower` | the request's `-lmin` | M1, as short as the request allows, for the most gm per gate on the inputs |
| `-l_feedback` | 3.55 um | M2 and M3, one L, because the mirror must stay linear over a current that swings by 70 % of its bias, and long because M2 and M3 carry most of the offset |
| `-l_source` | 9 um | the follower sources, long and narrow, since a source's current error enters the offset times its gm/ID |
| `-l_load` | 6 um | the loads, shorter than the sources at k times their W/L, which leaves about 0.5 uA of output common-mode current for the CMFB |
| `-string_count` | 4 | native devices in series, even so that the midpoint lies between two. The tuning study found 2, 4 and 6 all within the room, and four keeps each channel's swing near 21 mV at the peak |
| `-l_string` | 0.9 um | the string's L, the one its table holds |
| `-follower_share` | 0.85 | M1's gm/ID as a share of the table's peak at its bias, the top of its gm/ID. From 0.85 to 0.9 of the peak the width triples at tt (161 to 466 um) for 6 % more gm |
| `-gmid_feedback` | 11 /V | M2's gm/ID, held near 11 by its headroom, since its drain is the follower's source near 0.34 V |
| `-gmid_source` | 4.2 /V | the follower sources' gm/ID. The loads share vbp, so theirs follows (4.2 /V at tt) |
| `-peak_margin` | 1.38 | I_B over the peak string current Gm v_pk / k (3.33 uA on the user's request). At the top of the code's span, 133 uS at code 31 at ff, the peak is 4.43 uA, and 1.38 leaves M2 about 4 % of I_B there and 28 % at 100 uS. The output bias k I_B (13.8 uA) then lies above the peak signal current (10 uA) |

`-lmin` binds the four 1.8 V devices, and a choice below it is a miss of the fvf form. The string is a resistor of the thick-oxide native device, whose table holds one L, so it is not bound.

From the request and the choices the form is sized on the tt tables at the core benches' bias, inputs and outputs at 0.9 V:

1. I_B = peak_margin Gm v_pk / k.
2. M2 and M1 are sized together, because M1's source is M2's drain and M2's gate is M1's drain. From a guess of the source, M2's gate for its gm/ID at that drain gives its width for I_B, and M1's gate at follower_share of its peak gm/ID, at its drain and body, gives its width and a new source. The loop stops when the source moves less than 10 uV, in at most 20 steps.
3. The follower sources take their gate for their gm/ID at vdd less d1, and the loads the same gate at 0.9 V of drain, for k I_B.
4. Every width goes to whole fingers of the tabled width (2 um for nfet_01v8 and pfet_01v8, 1.8 um for nfet_03v3_nvt), the nearest count and at least one. M1 goes in steps of four fingers for the common-centroid array (ABBA over BAAB), and M3 is exactly k times M2's fingers at M2's L, so that the layout sets the ratio. No width is flagged, since each is whole fingers. The gate and gm/ID printed are those of the rounded width at its current.
5. The string's fingers a device are set for the tuning room: vdeg for 80 and 121 uS (85 and 115 % of Gm with 5 % past each end) must stay 0.3 V above vss and 0.25 V below vdd at tt, ss and ff, as the core_tune rows ask. Counts from one are tried while the least margin still grows, and the best is kept. A gate that no vdeg between 0.3 V and vdd reaches counts as no room.
6. The sized cell is solved as in "The drawn stage (fvf form)" above, with vbp from the benches' diode at I_B (one finger group of the sources), and held to the request: the worst HD3 of tt, ss and ff at or below `-hd3`, the room at every corner, and the offset's 3 sigma at or below the stage's 7 mV share at every corner. The offset is a check and sizes no area, since one sum cannot set five areas. While HD3 misses, I_B is raised in steps of 10 % inside `-ibias`, at most six times, and the best is kept.

When the drawn stage is kept, `fs::size` writes designs/ota_degen/ota_degen_core.spice, whose first line names the command and the generator (tcl/faradsizer/fvfsize.tcl), with the drawn stage's instance and net names. `make build` sizes the user's request once more through designs/ota_degen/size.tcl into build/sized/, and signoff's rebuilt check holds the committed netlist to that copy byte for byte. The layout is drawn from the committed netlist. Every design is kept as a Tcl dict in build/designs/ota_T.tcl, and `fs::size` returns its name (`ota_degen`). `fs::design ota degen` reads it back, so `fs::bench` and `fs::compare` work in a later tclsh session. The kept dict of the drawn stage holds the request, the choices, the sizes, the room, the solve's figures, I_B and the benches' diode, the netlist's path and text, and the pair as its alternative. A request that fails drops the design kept before it, and one of pass 1 alone is kept but refused by the benches.

On the user's command the rules give back the drawn stage (from `pass2-user-commands` and `fvfsize-drawn-widths` in tests/fvfsize.test, which runs the README's first session and keeps its output in build/tests/fvfsize/user_commands.txt, in the `.ci/run` at 6f3a9b0 on 2026-12-26):

| device | drawn W / L um, nf | sized W / L um, nf | W exact um | gm/ID /V |
|---|---|---|---|---|
| follower M1 | 160 / 1, 80 | 160 / 1, 80 | 161.44 | 24.86 |
| follower source | 6 / 9, 3 | 6 / 9, 3 | 6.08 | 4.17 |
| feedback M2 | 4.4 / 3.55, 2 | 4 / 3.55, 2 | 4.63 | 10.28 |
| output mirror M3 | 13.2 / 3.55, 6 | 12 / 3.55, 6 | 13.89 | 10.39 |
| load | 12 / 6, 6 | 12 / 6, 6 | 11.87 | 4.19 |
| string, 4 in series | 1.8 / 0.9, 1 | 1.8 / 0.9, 1 | | |

I_B is 4.6 uA, the benches' own. M2 and M3 were drawn in fingers of 2.2 um, which the layout generator flagged as untabled, and the rules put them in whole 2 um fingers at the same counts, 9 % narrower. The stage was re-sized to the tool's output rather than the rule bent to 2.2 um, because a width between the tabled fingers is read from the table at a width it was not swept at. The re-sized stage still meets every row of the stage in signoff (ota_degen_core note, section "Re-size by the sizer").

| figure | tt | ss | ff |
|---|---|---|---|
| vdeg for 80 uS (V), room over 0.3 V | 0.693 (+0.393) | 0.831 (+0.531) | 0.590 (+0.290) |
| vdeg for 121 uS (V), room under vdd less 0.25 V | 0.849 (+0.701) | 1.090 (+0.280) | 0.684 (+1.046) |
| vdeg for 100 uS (V) | 0.767 | 0.951 | 0.635 |
| supply current (uA) | 37.08 | 37.14 | 36.96 |
| HD3 at 100 kHz (dB) | -63.3 | -63.2 | -62.0 |
| offset 3 sigma (mV) | 3.86 | 3.41 | 4.47 |

Two fingers a string device lower vdeg and leave less room at the low end at ff, so one is kept. The least headroom is M2's 26 mV at ss at the trough (43 mV before the re-size). The chapter's pair misses -50 dB at ss and ff on the same request and is printed beside it. The whole command took about 55 s in one tclsh on this machine in a one-off timing on 2026-12-26 (not kept): the pair's pass 2 about 33 s and the fvf form about 28 s.

tests/fvfsize.test also holds the rules' parts:

- `-ibias` just under I_B (1 + k) is refused with the least current named and just over it passes, `-stage fvf` on 18 uA fails with that message, and on 10 uA, where neither form is sized, the error gives both forms' reasons and nothing is kept.
- With M2's gm/ID beyond the table's peak the fvf form is a miss and the pair, which meets -43 dB, is kept.
- Unknown, garbled and out-of-range choices, a length just under `-lmin`, and `-stage` or a choice given where it does not belong are refused.
- Finger counts either side of a half finger and of a half group of four, and the least count of one.
- The least room and the roomier of two, with unequal values in both orders, and a failed tuning as the least.
- HD3, room and offset each just past their limit and just inside.
- The string's nets for counts of 2 and 6, and sizes on the 5 nm grid.
- The kept file read back exactly, and a missing, empty, garbled or foreign one refused.
- M2 as sized, at the gate the tables give for I_B, against ngspice's own operating point (tests/cases/fvfsize/device_op.sp): I_D within 2 % of I_B and gm/ID within 2 % of the tables'.

## Predicted against simulated

`fs::bench` and `fs::compare` simulate the design that `fs::size` kept for a topology under build/designs/, in this tclsh session or a later one. A request that fails drops the design kept for its topology, and a design of `-passes 1` is refused. For degen the kept design is the drawn stage or the pair, and `fs::compare ota degen -stage pair` compares the pair kept beside the drawn stage. benches/sizer/requests.txt asks the pair alone (`-stage pair`) for degen, as its compare is the pair's.

    fs::size ota -topology crossed -gm 100u -ratio 2
    fs::bench ota crossed -corners {tt ss ff sf fs} -mc 20 -seed 1
    fs::compare ota crossed

### Netlists

templates/sky130/T.spice holds each topology as a subcircuit of kit devices only, then its bench-side bias: the ideal tails of basic and crossed, one side's current into each source of degen, and for adaptive the level shifts of eq. 2.14 as ideal sources from each input to the gate of M5 or M6. `fs::netlist::write` fills the `@name@` fields from the sizes of pass 2 and stops on a field without a value, naming its line. Each device is split into fingers near the 2 um of the tables, each finger on the 5 nm grid, so the total width moves by at most 2.5 nm a finger. A degen design without M3 and M4 is written as the basic pair.

### Benches

Both benches in benches/sizer/ drive dV from one source split evenly about the input common mode of the sizes, hold the outputs at the drain level of pass 2 and take the output current as half the difference of the currents into the two output sources.

| bench | analysis | figures |
|---|---|---|
| figures.sp | .op, .ac at the signal frequency, and one period of a sine of the sizes' peak after one period of settling, 256 points to the FFT | Gm with its sign, the output current at dV = 0 and the input offset it gives, the fundamental and HD3 |
| transfer.sp | .dc over +/- the peak in 40 steps | dV and output current, written to transfer.txt |

The signal runs at the specification's 100 kHz unless `-frequency` says otherwise (1 kHz to 1 GHz), and both commands print it. For the four requests below the figures at 100 kHz lie within 0.1 dB and 0.1 % of those at 10 kHz, so the device capacitances still play almost no part and the figures are close to those of the static transfer that pass 2 solves. The drawn stage is another matter, since its HD3 at 100 kHz is mostly dynamic.

`fs::bench ota T` runs figures.sp at each corner (`-corners`, all five by default) with the sizes of the tt design and the same bias. Degen takes the degeneration width that pass 2 retuned for Gm at tt, ss and ff, and keeps its tt width at sf and fs. `-mc N` adds N mismatch samples a corner, with the kit's mismatch sections (tt_mm and the like) and seeds S to S + N - 1 from `-seed S` (1 by default). The seed goes to ngspice as `.option seed`, because `set rndseed` in .spiceinit does not reach the kit's draws. `-jobs` sets the number of runs at once (the cores that `nproc` reports by default), each in its own folder under build/bench/ota_T/ with one ngspice thread. A run that exits non-zero, prints an error line or leaves out a figure stops the command with every failing folder named. The table gives design figures only, never a verdict: Gm, HD3 and offset at each corner, and for the samples the mean and sigma of Gm, the mean and worst HD3 and the sigma and 3-sigma of the offset. A degen design of the fvf form runs the drawn stage's core benches instead, as "The drawn stage" below describes.

`fs::compare ota T` runs figures.sp at tt once and sets it beside both passes. Pass 2's Gm is the slope of its table solve at dV = 0, as the .ac bench measures, and its HD3 is its DFT of the same sine as the bench's FFT. A miss is a relative error above 20 % on Gm or on the linear HD3 ratio against pass 2. For crossed, the command also sizes a basic pair of the same Gm, the same total current (I_P1 + I_P2 a side) and the same peak through both passes, simulates it, and holds the simulated cancellation gain (the basic pair's HD3 over the crossed pairs') to the gain that pass 1 predicts, again within 20 % on the linear ratio (DR-8). It also runs the notch finder of "The notch of eq. 2.10" below over pair 2's width on the request's own pair 1 and sets the notch beside pass 1's beta1/beta2, a miss when none is found. `make compare` (benches/sizer/compare.tcl) sizes and compares the requests of benches/sizer/requests.txt and fails on any miss. Every miss stands in signoff/pending as `sizer:predicted:T`, and `compare-four` in tests/compare.test fails when a miss has no row or a row has no miss.

### Results at tt

From `compare-four` in tests/compare.test, which keeps the printed tables in build/tests/compare/report.txt, run at 69495e2 on 2026-12-26 on the nine tables, with the benches at 100 kHz:

| request | Gm uS, pass 2 / simulated | HD3 dB, pass 2 / simulated | misses |
|---|---|---|---|
| basic, 100 uS, 20 uA, 50 mV | 100.00 / 100.56 (+0.6 %) | -51.7 / -51.5 (+1.7 %) | none |
| crossed, the user's command (100 uS, ratio 2, 20 uA, 41.5 mV) | 100.66 / 100.79 (+0.1 %) | -38.5 / -38.4 (+1.1 %) | notch, cancellation gain |
| degen, 100 uS, 100 mV, -43 dB, 20 uA | 99.01 / 98.65 (-0.4 %) | -54.5 / -54.7 (-2.0 %) | none |
| adaptive, 100 uS, 10 uA, 50 mV | 100.00 / 100.08 (+0.1 %) | -45.0 / -45.1 (-1.4 %) | none |

The user's degen command asks -50 dB, which pass 2 holds at no corner (DR-7), so the degen request asks -43 dB at the same Gm, peak and current. Its pass 2 met in 7 steps with HD3 at its worst at ss.

The crossed pairs of the user's command give a cancellation gain of -25.7 dB in simulation, where pass 1 predicts 2.9 dB (-96.3 %). The crossed pairs simulate at -38.4 dB, and the basic pair of the same Gm on 30 uA a side at -64.1 dB (pass 1 gives -64.4 dB). The basic pair needs about four times the crossed pairs' overdrive at a ratio of 2, so in 1.8 V the crossed pairs are left in moderate inversion, where the cubic terms of eq. 2.10 do not cancel. Pass 1 assumes that they do and predicts the fifth-order residual only. A scan of ratios 1.3 to 2, L 1 to 4 um, 20 to 100 uA and peaks of 0.6 to 0.9 of the range on pass 2's table solve (2026-12-25, not kept), which the compare holds to ngspice within 2 % on HD3, found the gain within 20 % of pass 1's only at single peaks, where the residual cubic and the fifth order happen to cancel, and between -97 % and several times too high elsewhere. The planted eq210_exponents_swapped patch makes pass 1 claim 12.8 dB where the simulation gives -18.3 dB (-97.2 %), so the compare fails with it, but it fails without it as well. The fault is therefore caught by the notch check below, which holds eq. 2.10 where it applies.

### The notch of eq. 2.10

Eq. 2.10 puts the notch of the crossed pairs' cubic term at beta1/beta2 = (I_P1/I_P2)^(1/3), 1.260 at a current ratio of 2. Pass 1 sizes the pairs from it, and pass 2 then solves whatever sizes it is given, so a compare of pass 2 against ngspice cannot tell a wrong eq. 2.10 from a right one. `make notch` (benches/sizer/notch.tcl) holds the ratio itself to simulation instead:

1. It reads a fixed pair 1 from tests/cases/notch/pair1.txt: W 29 um (29.025 um in 15 fingers), L 2 um, 100 uA a side, with pair 2 on 50 uA a side, the drains held at 1.5 V and the transfer run over +/- 100 mV. The inputs sit at the common mode that puts pair 1's sources at 0.25 V at tt (1.105 V). The command refuses a pair 1 whose gm/ID at tt is 10 /V or more (square law's range), whose L is not tabled, whose drains lie below the highest gate or above 1.8 V. The committed pair has gm/ID 7.96 /V.
2. It asks pass 1's eq. 2.10 code (`fs::squarelaw::notch_ratio`) for the ratio at I_P1/I_P2 = 2. No sizes of pass 1 or pass 2 enter the sweep, because the basic pair that the cancellation gain needs, and pair 2 at the patched ratio of 8, would lie beyond the supply and the tables.
3. It sweeps pair 2's width at seven ratios from 0.7 to 4 on a logarithmic scale, one transfer.sp run a width, and fits c3/c1 with the least-squares cubic that pass 2 uses. A single sign change is narrowed by regula falsi with the Illinois step, on the logarithm of the ratio, for at most 8 runs or until the bracket is 1 % wide. Both pairs are drawn in whole fingers on the grid, so the ratio is taken from the drawn widths, and the search stops when the grid puts a step on an end of its bracket.
4. The notch is held to eq. 2.10 within 20 %. A notch whose whole bracket lies within 20 % holds and one whose bracket lies wholly beyond it misses; a bracket across the limit is undecided, which also fails. c3/c1 of one sign over the sweep means no notch in the range, and two sign changes leave the notch undecided; both are misses and never a ratio.

The command exits 0 when the notch holds, 1 on a miss and 2 when it cannot run. It is the command of the eq210_exponents_swapped fault, and signoff's fault run finds it passing on the clean copy and failing with the patch.

| corner | notch, ngspice | eq. 2.10 | error |
|---|---|---|---|
| tt | 1.397 | 1.260 | +10.8 % |
| ss | 1.438 | 1.260 | +14.1 % |
| ff | 1.337 | 1.260 | +6.2 % |
| tt, the patched eq. 2.10 | 1.397 | 8.000 | -82.5 % |

The tt row is `make notch` and the patched row signoff's fault run, both on 2026-12-25. The ss and ff rows come from the same command on copies of the case with its corner changed, run the same day outside the repository; CI runs tt only. The notch lies above eq. 2.10 at every corner, because the square law's cubic term is not the kit's in strong inversion either, but well inside 20 %.

tests/notch.test holds the finder on small tables of c3/c1 against the ratio: a notch 21 % above or below the prediction misses and one 19 % away holds, a table of one sign reports no notch, a sign change in the sweep's last interval and a zero on its last ratio are both found, two sign changes are undecided, a bracket across the limit is undecided, and the sweep taken in falling order finds the same notch. A run that prints no point count or a garbled one, or writes fewer points than it claims, fails, and so do a garbled case file and a pair 1 outside square law's range. As a second method, the notch of pass 2's table solve of the same circuit lies within 5 % of the ngspice notch (1.3932 against 1.3965 at tt, -0.24 %, printed by the test on 2026-12-25).

On the user's crossed request both pairs sit in weak inversion, and `fs::compare ota crossed` runs the same finder over pair 2's width from 0.5 to 8 on the request's own pair 1. c3/c1 stays between -39.4 and -19.7 /V2 there (41.5 mV peak, compare.test at 69495e2), so there is no notch to hold, and the compare lists it as a miss beside the cancellation gain (sizer:predicted:crossed).

### Checks of the benches

The kinds of figure that the benches report are each held to a second method in tests/compare.test, on the basic request at tt:

| figure | second method | result | limit |
|---|---|---|---|
| HD3 from the FFT | a least-squares cubic over the 41 points of transfer.sp | -51.526 dB against -51.525 dB | 2 % on the ratio |
| Gm from .ac | the slope of transfer.sp over its two points nearest zero (+/- 2.5 mV) | 100.558 uS against 100.555 uS, both positive | 0.2 % |
| offset sigma | sqrt(2) times the threshold sigma of one pair device from the kit's delvto (`fs::mismatch::sigma_vt`) | 2.82 mV over 16 samples against 2.43 mV | 35 % |

The figures come from a run of the same procedures on 2026-12-25. Pass 2 itself is held to ngspice at one point in tests/pass2.test, and the compare then checks every topology.

### The drawn stage

`fs::compare ota degen -stage fvf` holds the fvf solve of pass 2 to the stage's own core benches in ngspice at tt, ss and ff, with 40 mismatch samples a corner. tt is the target, and ss and ff are printed beside it. Gm is predicted at the gate that the bench tuned, so that its row tests the solve's Gm rather than the tuning. vdeg, HD3, supply current and offset are each taken at the solve's own tuned gate. `-netlist`, `-dir`, `-jobs`, `-samples` and `-seed` may be given.

| row | error | limit |
|---|---|---|
| Gm | simulated over predicted less one | 20 % |
| vdeg | simulated less predicted | 20 mV |
| HD3 at 100 kHz | on the linear ratio | 20 % |
| supply current | simulated over predicted less one | 5 % |
| offset sigma | the sample sigma of 40 samples over the predicted | 25 % |

A row past its limit at tt is a miss, listed under the table and in the result's misses. At ss and ff it is printed as beyond the limit. When fs::size has kept the drawn stage, `fs::compare ota degen` (with or without `-stage fvf`) takes the kept netlist, I_B, bench diode, Gm and amplitude, and the benches run from copies adapted to them. With no design kept it takes the committed netlist and the benches' own bias. From `fvf-compare-drawn` in tests/fvf.test on the re-sized stage at 4150c29 on 2026-12-26 (build/tests/fvf/compare.txt):

| row | tt | ss | ff |
|---|---|---|---|
| Gm (uS), predicted / simulated | 99.97 / 100.00 (+0.0 %) | 99.99 / 100.00 (+0.0 %) | 99.48 / 100.00 (+0.5 %) |
| vdeg (V) | 0.7668 / 0.7667 (-0.1 mV) | 0.9512 / 0.9511 (-0.1 mV) | 0.6353 / 0.6342 (-1.2 mV) |
| HD3 (dB) | -63.3 / -62.7 (+7.6 %) | -63.2 / -62.0 (+15.6 %) | -62.0 / -60.8 (+15.4 %) |
| supply current (uA) | 37.08 / 37.08 (-0.0 %) | 37.14 / 37.18 (+0.1 %) | 36.96 / 36.94 (-0.1 %) |
| offset sigma (mV) | 1.286 / 1.370 (+6.6 %) | 1.138 / 1.225 (+7.7 %) | 1.489 / 1.573 (+5.6 %) |

No row misses at tt, and none is beyond its limit at ss or ff. The solve reads HD3 0.6 to 1.2 dB better than the bench and the offset sigma 6 to 8 % low, as it did on the cell before the re-size (-64.1 against -63.4 dB at tt at 69495e2). In probes of the fvf solve on that cell at 096f6ef (2026-12-26, not kept), the d1 capacitances scaled to ngspice's own C_gg of M2 and M3 (80.5 and 240 fF at tt, against the tables' 86 and 254 fF at 2 um fingers) moved HD3 0.2 to 0.5 dB further from the bench, 93 fF of source junctions on each s1 moved it by 0.02 dB, and 1.2 times the d1 capacitances gave -62.7 dB at tt. The gap is therefore not in the size of the capacitances. The likeliest cause is that C_gg is held at its quiescent value while d1 swings by about 75 mV, since the solve has no nonlinear charge. As a second method for the DC path, `fvf-dc-against-1khz` holds the DC solve's HD3 to core_hd3 slowed to 1 kHz: -67.20 against -67.27 dB at tt (-0.8 %), -76.76 against -75.95 dB at ss (+9.8 %) and -63.39 against -62.09 dB at ff (+16.2 %), each within 20 %. `fvf-headroom-ngspice` holds each device's V_DS - 2 I_D / gm at the peak at tt to ngspice's own operating point (tests/cases/fvf/headroom.sp) within 5 mV.

The simulated side is `fs::stage::simulate`, which can also be run alone. It runs core_gm, core_hd3 and mismatch_core on the netlist through fs::ngspice, and `fs::stage::report` prints them as a table with one column a corner:

    set figures [fs::stage::simulate designs/ota_degen/ota_degen_core.spice build/stage/100khz -corners {tt ss ff} -samples 40 -jobs 4]
    puts [fs::stage::report $figures]

At each corner core_gm and core_hd3 run once and mismatch_core once a sample, on the kit's mismatch section (tt_mm and the like) with `.option seed` S to S + N - 1. Every run of every corner goes into one pool, each in its own folder (FOLDER/CORNER/core_gm, FOLDER/CORNER/mismatch_core/seed_S) with one ngspice thread. FOLDER/report.txt keeps the table and says what was run.

| option | meaning | default |
|---|---|---|
| `-corners` | corners of fs::ngspice::corner | tt ss ff |
| `-samples` | mismatch samples a corner; 0 runs none, and 1 is refused because it has no sample sigma | 40 |
| `-seed` | seed of the first sample | 1 |
| `-jobs` | runs at once | the cores that `nproc` reports |
| `-frequency` | where core_gm and core_hd3 tune Gm and measure HD3 (1 kHz to 1 GHz) | 100 kHz |
| `-bias` | the bench's vbp diode and its current, a dict of current (A, 100 nA to 1 mA), model (sky130_fd_pr__pfet_01v8 only), w and l (um, above 0) and nf (1 or more) | current 4.6e-6 model sky130_fd_pr__pfet_01v8 w 6 l 9 nf 3 |
| `-gm` | the Gm that every bench tunes the degeneration gate for (1 uS to 10 mS) | 100e-6 |
| `-amplitude` | the peak differential input of core_hd3 (1 mV to 1.8 V) | 0.1 |

The result is a dict from corner to figures:

| key | bench | meaning |
|---|---|---|
| gm_us, vdeg_v, idd_ua | core_gm | tuned Gm, its degeneration gate and the cell's supply current |
| hd3_db | core_hd3 | HD3 at 100 mV peak |
| hd3_vdeg_v, hd3_gm_us, hd3_fft_points, hd3_fundamental_ua | core_hd3 | the HD3 bench's own tuning and FFT |
| vos_mean_mv, vos_sigma_mv, vos_3sigma_mv | mismatch_core | mean, sample sigma (n - 1) and 3 sigma of the offset |
| vos_worst_mv | mismatch_core | the mean's magnitude plus 3 sigma, the worse side that doc/ota_degen_core.md tabulates |
| vos_count, vos_samples_mv | mismatch_core | the number of samples and their offsets in seed order |
| psrr_least_db, psrr_median_db | mismatch_core | the least PSRR of the samples, which is the worst, and their median |
| psrr_samples_db | mismatch_core | the samples' PSRR in seed order |

The vos and psrr keys are absent at `-samples 0`, and so are their rows in the table. The folders are read after the pool ends (`fs::stage::collect`). A non-zero exit, an error line, a missing or garbled figure (vos_mv and psrr_db of every sample among them), a missing sample, or samples that all give the same offset stop the command, and every failing folder is named. Each core_gm and core_hd3 log is also held to the frequency asked, from the .ac frequency on ngspice's progress line and from the span of the FFT window.

With `-frequency` other than 100 kHz, core_gm and core_hd3 run from copies in FOLDER/decks/ that `fs::stage::slowed` writes. The copy changes the `.param` that sets fin and every `ac lin 1 100k 100k` line, and nothing else, so the title line still reads 100 kHz. It is refused, with the deck and line named, when fin is missing or not 100k while a sine source uses it, when a sine source takes its frequency from anything but {fin}, when an ac line has another form or there is none, and when any other line still names 100 kHz. mismatch_core sweeps a decade and is not slowed. Its offset is a DC figure, so its samples run at the bench's own frequencies whatever `-frequency` says.

With `-bias`, `-gm` or `-amplitude` away from the decks' own values, every deck runs from a copy in FOLDER/decks/ that `fs::stage::adapted` writes, slowed first where `-frequency` asks. The copy changes the ip value of the `.param` line, the w, l and nf of the xpref diode, the value of `let target` and, in core_hd3 alone, the vpk of the `.param` line. A value equal to the deck's own keeps its text, so at the defaults the committed decks run as they stand. The comments, the title line and the error texts of the decks still name 100 uS and 100 mV. The copy is refused, with the deck and line named, when the ip, the diode or the target line is missing or set twice, when a value there is not a plain SPICE number, when the diode is not a sky130_fd_pr__pfet_01v8 or lacks one of w, l and nf, when vpk is set twice, and when a sine source uses vpk that no line sets. A bias whose model is another device is refused as well, because the diode stands for one finger group of the cell's follower sources. FOLDER/report.txt gives the bias, Gm and amplitude and the deck each bench ran from.

`fs::bench ota degen` runs these benches when the design kept for degen has the form fvf. The design then gives the netlist, the bias (its `bias` dict), the Gm (`gm` of its request) and the amplitude (its `amplitude`), and the command's own options are those of the other topologies:

| option | meaning | default |
|---|---|---|
| `-corners` | corners of fs::ngspice::corner | tt ss ff sf fs |
| `-mc` | mismatch samples a corner, at least 2; none runs no samples | none |
| `-seed` | seed of the first sample | 1 |
| `-jobs` | runs at once | the cores that `nproc` reports |
| `-dir` | the run folder | build/bench/ota_degen_fvf |
| `-frequency` | as `fs::stage::simulate` | 100 kHz |

It prints the bias, Gm, amplitude, frequency and seeds above the table of `fs::stage::report`, one column a corner, and returns a dict of the design's settings, the options and the figures of each corner under `figures`. A design without a netlist, a bias, an amplitude or a Gm in its request, a kit other than sky130 (nokit is refused by name), or any value outside the limits above stops the command before ngspice runs. The table gives design figures only. Nothing in it is held to the specification. At sf and fs the samples run on the kit's sf_mm and fs_mm sections.

From `make stage` (benches/stage.tcl) at 9e382d1 on 2026-12-26, on the schematic of the stage before the re-size of M2 and M3, 4 runs at once beside other work on 8 cores:

| figure | tt | ss | ff |
|---|---|---|---|
| Gm (uS) | 100.000 | 100.005 | 99.9999 |
| vdeg (V) | 0.766800 | 0.951596 | 0.634056 |
| idd (uA) | 37.08 | 37.18 | 36.94 |
| HD3 (dB) | -63.37 | -61.14 | -61.74 |
| offset mean (mV) | -0.239 | -0.220 | -0.266 |
| offset sigma (mV) | 1.365 | 1.220 | 1.566 |
| offset 3 sigma (mV) | 4.096 | 3.660 | 4.699 |
| offset, worse side (mV) | 4.335 | 3.881 | 4.966 |
| vdeg at 1 kHz (V) | 0.766781 | 0.951548 | 0.634049 |
| HD3 at 1 kHz (dB) | -73.70 | -74.03 | -63.85 |

The 100 kHz run of 126 ngspice runs took 137 s of wall time, and the 1 kHz run of 6 took 9 s. The 100 kHz figures agree with those of `make core` in doc/ota_degen_core.md, and the worse side of the offset with its 4.33, 3.88 and 4.97 mV. At 1 kHz the .ac phase of core_gm falls from about -0.5 deg to -0.005 deg, as a tuning at a hundredth of the frequency must, and every log shows its .ac at 1 kHz and an FFT window of 0.992 ms. A copy of the tt deck that printed its time axis ran the window from 1.000 to 1.992 ms. HD3 at 1 kHz at tt equals the FFT at 1 kHz of tests/core_methods.test (-73.70 dB), whose odd fit of the DC transfer gives -73.44 dB. The stage is quasi-static at 1 kHz, so its HD3 there is 10 to 13 dB better than at 100 kHz at tt and ss and 2 dB better at ff.

tests/stage.test holds `fs::stage::slowed` to the changed lines of core_gm and core_hd3 and to the refused decks of tests/cases/stage/decks/, the reader to the written run folders of tests/cases/stage/, and the statistics to the hand value of 1, 2 and 4 in both orders. It also runs the stage at tt with two samples, which must give Gm of 99 to 101 uS, idd of 36 to 38 uA and HD3 below -55 dB, and once at 1 kHz, where HD3 must lie within 1 dB of -67.2 dB, the DC transfer's HD3 of the re-sized stage by the odd fit of tests/core_methods.test (-67.14 dB) and by the fvf DC solve (-67.20 dB). Before the re-size it was -73.7 dB. It holds `fs::stage::adapted` to the changed lines of all three decks, alone and after `fs::stage::slowed`, and to the refused decks of tests/cases/stage/adapted/. Each limit of the settings is tried just inside and just past, the least and median PSRR are taken from unequal samples in both orders, and a sample whose psrr_db is missing or reads inf fails on its folder. tests/bench_fvf.test refuses faulty designs and options before any run, then runs `fs::bench ota degen -corners tt -mc 2 -seed 7` once on a design with 5 uA in place of 4.6 uA. Every figure of its table must be a number in a plausible range, every deck of the run must carry ip=5e-06, and the supply current must lie between 39.5 and 41.5 uA, near the 40.3 uA that 37.08 uA scales to. With the same design kept, `fs::compare ota degen -samples 0` must predict and simulate that supply current at tt within the same range, with no miss at tt and the benches' copies at ip=5e-06 (`bench_fvf-compare-kept`).

We timed `fs::bench ota degen -corners {tt ss ff sf fs} -mc 40 -seed 7` at 8f66399 on 2026-12-26 with benches/bench_fvf.tcl, which records the drawn stage as a design of the fvf form at the benches' own bias, Gm and amplitude (in a store of its own under build/benchmark/), on the stage before the re-size of M2 and M3. Each of the 210 ngspice runs (42 a corner) had one thread, and the command was pinned with `taskset -c` to as many cores as it ran jobs, among cores 4 to 7, while other work ran on cores 0 to 3. /usr/bin/time -v gave the wall times below. We ran the three counts twice, the second round right after the first.

| jobs | cores | wall time, first round (s) | wall time, second round (s) | speed-up, first / second round |
|---|---|---|---|---|
| 1 | 4 | 847.6 | 654.0 | 1 / 1 |
| 2 | 4, 5 | 507.8 | 333.0 | 1.67 / 1.96 |
| 4 | 4 to 7 | 231.9 | 170.7 | 3.66 / 3.83 |

Every command of the first round took 750 to 845 s of user time, against 620 to 645 s in the second, and got only 86 to 92 % of each of its cores, so the machine itself was slower then. The speed-up within the second round is the one to use. All six runs printed the same table to the last digit. At tt, ss and ff the nominal figures equal those of `make stage` above to the digits printed, and the least PSRR at ss (88.9 dB) equals the schematic's least PSRR in the stage's own note (ota_degen_core, section "Results"). The samples ran on sf_mm and fs_mm without a failure. HD3 is worst at fs (-58.3 dB), and the offset 3 sigma at ff (4.62 mV).

`make readme` at 97dd585 on 2026-12-26 ran the README's example commands as written, pinned to four cores with `taskset -c 0-3` beside other work: the one session in 310 s, and the two sessions in 36 s and 263 s (build/readme/one.txt, first.txt and second.txt). The second session's `fs::bench ota degen -corners {tt ss ff sf fs} -mc 40 -seed 7` printed, for the re-sized stage that the first session kept:

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Gm (uS) | 100.00 | 100.00 | 100.00 | 100.00 | 100.00 |
| vdeg (V) | 0.767 | 0.951 | 0.634 | 0.717 | 0.816 |
| supply current (uA) | 37.08 | 37.18 | 36.94 | 37.11 | 37.05 |
| HD3 (dB) | -62.7 | -62.0 | -60.8 | -62.8 | -56.2 |
| offset sigma (mV) | 1.349 | 1.209 | 1.544 | 1.339 | 1.359 |
| offset, mean's magnitude plus 3 sigma (mV) | 4.090 | 3.674 | 4.673 | 4.060 | 4.119 |
| least PSRR of 40 samples (dB) | 96.2 | 88.8 | 97.6 | 96.3 | 96.0 |

On the schematic HD3 is worst at fs, -56.2 dB against -58.3 dB before the re-size. fs is not a corner of the specification, whose rows bind at tt, ss and ff, and the bench judges nothing. Its `fs::compare ota degen` found no miss at tt.

## The chapter's worked values on sky130

We simulate the two OTAs that the chapter works through, at its own sizes and currents, to set the kit's figures beside the chapter's. The single-output OTA of figure 2.2 is in benches/chapter/simple_ota.sp and the differential OTA of figure 2.12 in benches/chapter/differential_ota.sp. `fs::chapter::run ?-corner C? ?-dir D? ?-jobs J?` runs both at one corner (tt by default), each in its own folder under build/chapter/CORNER/ with one ngspice thread, and returns their figures. `fs::chapter::report` prints them as the table below. A run that fails, prints an error line or leaves out a figure stops `run` with an error that names its folder.

The chapter's sizes cannot run from the kit's 1.8 V. A 10/6 pfet_01v8 needs |V_GS| of 2.46 V at 100 uA and 3.17 V at 200 uA at tt (a diode probe on 2026-12-25, not kept), and the loads carry 100 uA at balance and 200 uA at full steering in the simple OTA, and 200 uA in the differential OTA. Both benches therefore run from a bench supply of 5 V. This is beyond the rating of the 1.8 V devices, so the figures are the models' extrapolation there. The corner sets the models and the temperature, and its own supply is not used.

| device | simple OTA | differential OTA | chosen by |
|---|---|---|---|
| M1, M2 (nfet_01v8) | 50/6 | 50/6 | chapter |
| M3, M4 (pfet_01v8) | 10/6 | 10/6 | chapter |
| M7 (pfet_01v8) | | 10/6, diode carrying I_p | us, equal to the loads |
| M5, M6 (nfet_01v8) | 100/6, I_P = 200 uA into M5 | 200/6, 2 I_p = 400 uA into M5 | us, at one current density |
| C | 1 pF from the output to ground | 1 pF between the outputs | chapter |
| supply | 5 V | 5 V | us |
| input common mode | 1.85 V | 2.0 V | us |

Sizes are W/L in um. The input common modes put the pair's sources within 16 mV of M5's gate level at tt, so that M6 copies its reference closely (199.9 and 399.9 uA). Every device is in saturation at tt with at least 560 mV of V_DS - V_DSAT. The decks print these margins and print an error line when one is negative, which is what the differential bench does at 1.8 V (`chapter-error-line` in tests/chapter.test).

The differential OTA has no common-mode feedback of its own, so its output common mode is undefined. We add a bench-side one outside the chapter's devices. An ideal behavioural source drives the load gates with M7's diode voltage plus 10 times the outputs' mean less that voltage. The outputs then sit at M7's level (1.83 V at tt), where the loads work at M7's V_DS and copy I_p, and the correction is 0.23 mV. The differential signal does not reach it.

The figures are measured as follows:

- The gain is read at 1 Hz in an .ac analysis, and the -3 dB frequency where the gain has fallen by 3 dB. For the differential OTA the output is v(outp) - v(outn) per volt of differential input. The capacitor between the outputs loads each side with 2C, as in the chapter's C_p + 2C.
- The input range is the dV at which the simple OTA's output current first reaches 99 % of I_P, with the output held by a voltage source at the mirror's diode level of the operating point (2.54 V at tt). The simple bench holds two copies of the circuit for this, one with its output free on C for the .ac and one with its output held.
- The chapter's sqrt(I_P / beta) is the square-law dV at which one side cuts off. The square law passes 99 % of I_P at 0.927 of it.

From `puts [fs::chapter::report [fs::chapter::run]]` in `taskset -c 6,7 tclsh`, run on 2026-12-25 at tt, 27 C and 5 V:

| figure | chapter | sky130 simulated | square law on sky130 constants |
|---|---|---|---|
| simple OTA, input range (2.3) | 614.3 mV | 479.2 mV | 479.0 mV |
| simple OTA, gain Gm/g (2.3.2, eq. 2.7) | 46.7 dB | 49.03 dB | |
| simple OTA, -3 dB frequency g / (2 pi (C_p + C)) (2.3.2) | about 466 kHz | 333.0 kHz | |
| differential OTA, gain gm1/go (2.4.1, eq. 2.22) | about 42 dB | 46.69 dB | |
| differential OTA, -3 dB frequency go / (2 pi (C_p + 2C)) (2.4.1) | 500 kHz | 300.2 kHz | |

The chapter does not state its process, so this table shows how the processes differ and is not a pass mark. The square law takes mu C_ox = 209.2 uA/V^2 of nfet_01v8 at L 6 um from our constants, so beta = 872 uA/V^2 (`fs::lawfit::at` and `fs::squarelaw::range`). The chapter's 614.3 mV implies beta = 530 uA/V^2 and mu C_ox = 127 uA/V^2. The square law has no output conductance, so it gives no gain or frequency.

Notes on the comparison:

- The pair's gds rises as its V_DS falls, so the gain and the -3 dB frequency depend on the supply and common modes chosen here. A probe of the simple OTA at 3.3 V and a common mode of 1.2 V, with the pair at V_DS 0.57 V instead of 1.70 V, gave 45.0 dB and 512 kHz (tt, 2026-12-25, not kept). At 3.3 V the held output could not reach 99 % of I_P with dV rising, because M3 then needs more |V_GS| than the supply leaves.
- The chapter's own gain and frequency do not meet its square law. For the simple OTA their product, 101 MHz on 1 pF, needs Gm of at least 633 uS, while sqrt(2 I_P beta) with the chapter's beta is 460 uS. For the differential OTA, 63 MHz on 2 pF needs gm1 of at least 790 uS against 651 uS.
- The other corners run as well. At ss, ff, sf and fs every device stays in saturation, the least margin being 366 mV for the differential pair at ss (`fs::chapter::run -corner C` for each, 2026-12-25).

### Checks of the chapter's benches

Each is in tests/chapter.test, which runs the benches once at tt. The test holds the limits, and the figures in the result column come from the run above.

| figure | second method | result at tt | limit |
|---|---|---|---|
| simple gain | gm1 / (gds2 + gds4) of the same .op (606.9, 1.910 and 0.183 uS) | 49.03 dB against 49.25 dB (2.5 %) | 5 % |
| differential gain | gm1 / (gds1 + gds3) of the same .op (826.7, 3.493 and 0.335 uS) | 46.69 dB against 46.69 dB | 5 % |
| simple -3 dB frequency | (gds2 + gds4) / (2 pi (C + C_p)), C_p = 18.4 fF | 333.0 kHz against 327.1 kHz (1.8 %) | 5 % |
| differential -3 dB frequency | (gds1 + gds3) / (2 pi (C_p + 2C)), C_p = 21.2 fF | 300.2 kHz against 301.4 kHz (0.4 %). C_p + C gives 596.6 kHz, which the test must miss | 5 % |
| input range | the 99 % point read with dV falling | 479.2 mV against 474.7 mV (0.96 %) | 3 % |
| input range | the square law's dV at 99 % of I_P on our constants, which would show a scale error of dV that both readings share | 479.2 mV against 443.9 mV (+8.0 %) | 25 % |

C_p is cdd + cgdo + capbd of the two drain devices in the .op. The .op form of the simple OTA leaves out the mirror and the tail, and it misses the .ac gain by 2.5 %. The test also holds every figure to wide limits of plausibility, checks the deck's own saturation check 10 uV either side of the least margin, and checks that an unknown option, the made-up corner nokit, an option without its value or given twice, a `-jobs` below 1, a deck without its `range_mv` line and a deck that prints an error line each stop with an error naming the option or the run folder. It took 30.0 s and 23.4 s in two runs on two cores (`time taskset -c 6,7 tclsh tests/all.tcl chapter.test`, 2026-12-25).
