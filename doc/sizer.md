# Sizer

`fs::size ota -topology T ...` sizes one of the four transconductors of the thesis chapter "Design of operational transconductance amplifiers" (chapter 2) and returns a dict of devices and predicted figures, printing a short table beside it. Pass 1 is the chapter's square-law design. Pass 2, which corrects it with gm/ID tables swept in ngspice, has not been written, and every table says so in its last line.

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
| `-lmin` | L of every device (um) | 1 |
| `-kit` | process kit | sky130 |

Every request is checked before anything is sized, and pass 1 writes no file. A bad request stops with one line that names the option and the reason, and `tclsh` exits non-zero. The cases are in tests/cases/sizer/bad_requests.txt: an unknown topology, block or kit (the made-up kit nokit), a missing or garbled value, an option given twice, Inf, a plain unit slip (`-gm 100` is 100 S, `-vin_pk 100` is 100 V), a positive HD3, an L outside the fitted constants, a ratio of 1. The output amplitude over one side's current, u = Gm v_pk / I_P, must stay below 1, since one side cuts off there (`-ibias 10u` and `-ibias 8u` on the user's degen request fail), and u above 0.8 gives a warning.

## Topologies

| topology | chapter | sized from | devices |
|---|---|---|---|
| basic | 2.3, eq. 2.3, 2.5c | beta = Gm^2 / I_P | m1, m2 |
| crossed | 2.3.3, eq. 2.9 to 2.11 | beta1/beta2 = ratio^(1/3), then beta1 from Gm = sqrt(beta1 I_P1) - sqrt(beta2 I_P2) | m1a, m1b (pair 1), m2a, m2b (pair 2) |
| degen | 2.4.2, eq. 2.25 to 2.28 | u, then N = 1 + I_P R / V_eff from the HD3 asked, V_eff = I_P / (Gm N), R = (N - 1) V_eff / I_P | m1, m2, and m3, m4 for R |
| adaptive | 2.3.4, eq. 2.12 to 2.16 | beta = Gm^2 / I_P', beta56 = beta / 2, V_CM - V_T = sqrt(I_P' / beta56) | m1, m2, m5, m6 |

The square-law range is the dV at which one pair cuts off: sqrt(2 I_P / beta) for a pair, the lesser of the two for crossed, sqrt(2) V_eff + R I_P for degen (eq. 2.25 at I_o = I_P) and 2 sqrt(I_P' / beta) for adaptive. It is the chapter's sqrt(I_P / beta) with the tail for I_P. For basic the range lies at u = sqrt(2), for adaptive at u = 2 and for degen at u = 1 + (sqrt(2) - 1) / N, so the u check stops a request before the range does. Only for crossed, whose pair 2 cuts off first, is a `-vin_pk` refused by the range itself.

Notes on each topology:

- **basic.** HD3 = beta v_pk^2 / (32 I_P), which is eq. 2.5c with a tail of 2 I_P.
- **crossed.** The cubic term cancels by eq. 2.10, so HD3 comes from the fifth and higher odd terms of eq. 2.9 carried on (the binomial series of each pair, to the 23rd power). The cubic term is left out of that sum on purpose. The prediction then rests on the cancellation and not on the sizes, so sizes that break eq. 2.10 give a prediction that simulation will miss (DR-8). Pass 1 also prints the cancellation gain, the HD3 of a basic pair of the same Gm on the same total current (I_P1 + I_P2 a side) over the crossed HD3.
- **degen.** HD3 = u^2 / (32 N), eq. 2.27 corrected as below. A request whose HD3 is met with N below 1 gets R = 0, which is the basic pair. The chapter's figure 2.16a is not in our copy. We take M3 and M4 as two devices in series between the sources, each gate on its own side's input, so each sits in triode at the pair's overdrive and R = 1 / (beta_r V_eff).
- **adaptive.** The tail is 2 I_P' + beta' dV^2, from M5 and M6 (eq. 2.16), and the cubic term vanishes at beta' = beta56 = beta / 2. Square law then predicts no third harmonic within the range, and the table says so.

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

The middle member of eq. 2.5c is not in the errata of the reference copy. For a cubic, the third harmonic over the fundamental is (1/4)(a3/a1) v^2, and the chapter's right-hand member agrees with that.

Two further tests hold the cancellations to a numerical expansion that does not call the sizer's equations. `sizer-crossed-cancels` fits the transfer of pass 1's own crossed sizes at ratio 2 and 4, and its cubic coefficient is under 1 % of one pair's (DR-8). `sizer-adaptive-cancels` finds the cubic term gone at beta' = beta/2 and not at beta/4 or beta. The crossed HD3 and cancellation gain are checked against a 64-point DFT of the exact transfers at 40 mV within 1 % and 2 % (`sizer-crossed-hd3-dft`).

## The user's requests

From `tclsh tests/all.tcl sizer_pass1.test` and the commands above, run on 2026-12-25 with the committed constants:

| request | pass 1 |
|---|---|
| degen, 100 uS, 100 mV, -50 dB, 20 uA, L 1 um | u = 0.5, N = 2.47, V_eff 81.0 mV, R 5.95 kOhm; m1, m2 beta 3052 uA/V^2, W 28.1 um; m3, m4 W 19.1 um; HD3 -50.0 dB; range 233.5 mV |
| crossed, 100 uS, ratio 2, 20 uA, L 1 um | beta1 3652 and beta2 2898 uA/V^2 (W 33.6 and 26.7 um); range 83.1 mV; HD3 -67.3 dB at 41.5 mV; cancellation gain 2.9 dB |

Both are flagged as outside square law. The degen pair needs gm/ID 24.7 /V, the crossed pairs 27.0 and 34.0 /V. At these gm/ID a real pair follows a tanh law more nearly than a square law, which pass 2 must take into account (DR-1, DR-7).

In square law the crossed pair gains little over a basic pair on the same current. The gain is 2.9 dB at half the range and -0.8 dB at 50 mV (`-vin_pk 50m`). At ratio 2 pair 2 cancels 63 % of pair 1's Gm, so the pairs need V_eff of 74 and 59 mV for 100 uS, while the basic pair on the same 30 uA a side runs at 300 mV. The check against simulation (DR-8) will be held to these small gains.

## The chapter's range beside sky130

Section 2.3 gives sqrt(I_P / beta) = 614.3 mV for W/L 50/6 at a tail of 200 uA. That implies beta = 530 uA/V^2 and mu C_ox = 127 uA/V^2. The sky130 nfet_01v8 at L 6 um has mu C_ox = 209.2 uA/V^2 in our constants, so beta = 872 uA/V^2 and the range is 479.0 mV. These figures were computed with `fs::lawfit::at` and `fs::squarelaw::range` on 2026-12-25. The comparison only shows the process difference and is not a pass mark.
