# CI time

CI must end within 60 minutes on two cores, and the plan gives release 1 a budget of 35 minutes there. Before this repair `.ci/run` took 34 minutes on two cores for the input stage alone, 31 of them in signoff's spec check, and nearly all of that in three extracted core_hd3 transients. The block's locked rows will run twelve such transients and 120 mismatch samples on a netlist about three times the stage's, so the bench had to become fast before the block is built.

Both timed runs below are `CI=true taskset -c 0,1 bash .ci/run` on a clean clone of main beside ../shared, with the empty HOME that .ci/run makes, on 2026-12-25, each with its output stamped line by line. Other work ran on the machine's other six cores meanwhile.

| run | commit | wall |
|---|---|---|
| before | 1c9fd84 (b36daf8 with the locked limits copied) | 2050 s (34.2 min) |
| after | 2072f4b | 395 s (6.6 min) |
| after, last commit of the repair | be8ef90 (comments and documents only since 2072f4b) | 402 s (6.7 min) |

The README used to give 51 minutes for the same run at 6f7e49a; that run shared its two cores with other work, and we could not repeat it.

## Steps

| step | before (s) | after (s) |
|---|---|---|
| make deps | 0 | 0 |
| make test | 178 | 193 |
| make build | 4 | 3 |
| signoff run | 1867 | 199 |
| of which the spec check | 1866 | 197 |
| total | 2050 | 395 |

The before run's steps are read from its stamped output; .ci/run now prints each step's time itself. Inside signoff run, rebuilt, lock, lvs, drc and pex took 5 s together and the guard_ring_removed fault 1 s in both runs.
The tools were already installed on this machine, so make deps did nothing in either run.

## Benches of the spec check

Each run is one ngspice process with one thread. Its seconds are taken from its run folder (run.sp written, run.log last written) and, with two runs at a time on two cores, equal its CPU time within the machine's noise. The wall time is from the first run's start to the last run's end.

| bench | runs before | s a run before (median, max) | wall before (s) | runs after | s a run after (median, max) | wall after (s) |
|---|---|---|---|---|---|---|
| core_gm | 3 | 9.9, 18.9 | 24 | 3 | 2.1, 3.4 | 5 |
| core_hd3 | 3 | 675, 706 | 1325 | 3 | 4.1, 5.5 | 10 |
| core_tune | 3 | 10.5, 19.4 | 28 | 3 | 4.0, 6.3 | 9 |
| offset_core | 120 | 6.8, 16.8 | 715 | | | |
| psrr_core | 120 | 5.9, 17.6 | 407 | | | |
| mismatch_core | | | | 120 | 2.8, 5.8 | 175 |

Every row kept its limits, corners, samples and statistics. core_offset (5.5438 mV, 3-sigma at ff), core_psrr (68.527 dB, ss sample 24), core_idd (36.803 uA) and core_tune's rooms (0.786 and 0.522 V at ss) came out as before to every printed digit, core_gm moved within the gate search's tolerance (99.994 to 100.000 uS before, 100.000 to 100.003 uS after), and core_hd3 by the gap between the forms (-57.401 dB at ss before, -57.390 dB after). The rows core_offset and core_psrr read the same 120 runs of mismatch_core.

## Where the extracted transient spent its time

We took the extracted core_hd3 at tt apart in one-thread ngspice runs with `rusage everything` on 2026-12-25 (one-off probes whose scripts are not kept), from the deck and netlist that `signoff sim signoff/ota_degen.toml core_hd3 --corner tt` wrote, with the bisection and the transient run apart at the gate that the bisection found (0.7698 V).

| | schematic | extracted |
|---|---|---|
| nets of the cell | 15 | 1032 |
| elements | 16 MOS | 202 MOS, 5653 R (0.22 Ohm to 56 GOhm), 245 C |
| circuit equations | 100 | 2057 |
| matrix non-zeros, original and fill-in (Sparse) | 490 and 38 | 19797 and 36564 |
| transient steps accepted, rejected | 24583, 0 | 24583, 0 |
| Newton iterations in the transient | 73746 | 75374 (3.07 a step) |
| transient time | 1.3 s | 617 s (factor 383 s, load 152 s) |
| time an iteration | 0.02 ms | 8.2 ms |
| Gm search | | 21 .ac analyses, 763 iterations, 9.1 s |

In a 1 us run of the same transient from t = 0 the smallest step was 24.4 ps at t = 0, after which the step doubled to the 2.44 ns ceiling and stayed there, so the transient took exactly the 24583 steps that its ceiling sets and rejected none. The integration method and the tolerances were not the cause: in short forms Gear took the same steps as the trapezoidal rule and 0.1 % fewer iterations, and reltol 1e-4 in place of 1e-5 cut the iterations by 7.5 %. The cost is the same number of steps with an iteration 450 times as long. The extracted netlist joins the device terminals of each wide net pairwise through resistors, and those cliques fill in under LU. At ff, five of six cold operating points of the extracted cell went through gmin stepping after direct Newton failed and took 180 to 313 iterations, against 10 to 47 on the schematic.

KLU, ngspice's other solver, factors the same matrix in 1.1 ms against Sparse's 5.3 ms, but at its default pivot ratio (1e-3) each of the thirteen KLU transients we ran at that ratio, at tt, ss and ff and with other methods and tolerances, stopped within its first 13 ns with "timestep too small". With a pivot ratio of 0.1 it runs, and gives the same vdeg and HD3 as Sparse to every printed digit at tt, ss and ff on the extracted netlist, and the same offset and PSRR on five samples. At 0.01 it ran to the end but read an HD3 of -6.2 dB, with no error, so the ratio is not a free choice: the short form is held to the long one, and a move of either shows there. The core benches that run on the extracted netlist now carry `.option klu pivrel=0.1`. No parasitic is dropped or merged.

## The short form

core_hd3 now settles for one period and measures one period of 128 points (step 78.125 ns, 264 steps), in place of two settling and four measured periods of 4096 points each (step 2.44 ns, 24583 steps). The search for the gate is regula falsi with the Illinois step from the bracket 0.3 V to vdd, as in core_tune, which needs five or six analyses where the bisection needed 21. The window is taken from the input source's frequency, and the deck refuses a window that is not a whole number of periods, or a step that leaves the FFT short of its periods, and prints no hd3_db then.

A grid of forms at a fixed gate (one-off probe runs on 2026-12-25 whose scripts are not kept), on the schematic at tt, ss and ff and extracted at tt and ss, read within 0.016 dB of the long form for 128, 256, 512 and 1024 points a period after one settling period, and a quarter or half period of settling read within 0.04 dB. Without settling the reading moved by 0.4 to 0.8 dB, so one period stays. `make hd3long` runs the long form, which make writes from the short deck with its three window lines changed, beside the short one.

| point | short (dB) | long (dB) | gap (dB) |
|---|---|---|---|
| schematic tt | -63.3671 | -63.3607 | -0.0064 |
| schematic ss | -61.1368 | -61.1371 | 0.0003 |
| schematic ff | -61.7397 | -61.7202 | -0.0195 |
| extracted tt | -59.7436 | -59.7572 | 0.0136 |
| extracted ss | -57.3897 | -57.4032 | 0.0135 |

These are from `make hd3long` on 2026-12-25 at 2072f4b. The long form took 189 to 249 s a run extracted with KLU, and the short one 4 s.

tests/hd3_form.test, in `make test`, holds the two forms within 0.3 dB on the schematic at tt and runs the short form on a linear stand-in (tests/cases/core/linear_cell.spice, 5 kOhm from each input to its output), which reads -142.7 dB with a fundamental of 9.998 uA against the 10 uA of 100 uS at 100 mV peak. The same test runs copies of the deck with 1.5 and 1.00001 periods and with 100.5 points a period, each of which must be refused, and with two periods, which must be read.

## Side by side

The extracted core_hd3 at tt, the deck before and the deck after, each from its own signoff run folder, alternated in one timing run pinned to one core on 2026-12-25:

| deck | user + sys | wall |
|---|---|---|
| before (long form, bisection, Sparse) | 588.2 s | 588.6 s |
| after (short form, regula falsi, KLU) | 2.7 s | 2.7 s |

The target was an eighth of the time before; the after deck takes 1/217 of it (CPU time). In a separate run of the after deck with `rusage everything`, which took 4.7 s while other runs shared the machine, 0.85 s went to loading the netlist, 1.7 s to tuning the gate and 2.3 s to the transient.

## Mismatch

offset_core and psrr_core are one deck, mismatch_core, which loads the models once a sample. Its gate search runs .ac at 100 kHz and 1 MHz together, so the signal Gm at 1 MHz comes with the tuning. The null takes a linear step from the tuned Gm and then secant steps, and ended after two operating points in 13 of the after run's 120 samples, three in 104 and four in 3. On the extracted samples 1 to 5 at tt, vos_mv and psrr_db of the one deck equal those of the two decks of the before run to every printed digit (0.164197, 2.64703, -2.26323, -0.0981874 and -1.80549 mV; 72.6161, 75.0331, 70.2, 72.1848 and 71.6718 dB), first with Sparse and again with KLU.

## Solver cross-check

The KLU pivot ratio is not a free choice on the extracted stage, and the short form is held to the long one only outside CI. So `make crosscheck` runs core_gm, core_hd3, core_tune and mismatch_core once at tt on the extracted netlist beside their Sparse forms, which make writes from each deck without its `.option klu` line, and benches/crosscheck.tcl holds the two forms' figures together. mismatch_core runs samples 10001 and 10002 (`--samples 2 --seed 1`), because signoff sim takes no fewer than two.

| figure | limit, KLU less Sparse |
|---|---|
| hd3_db | 0.3 dB |
| gm, gm_1meg, fundamental and idd | 0.1 % of Sparse |
| every gate voltage and room below vdd | 1 mV |
| vos_mv | 0.05 mV |
| psrr_db | 0.5 dB |
| gm_phase_deg | 0.05 deg (0.1 % of Gm as an angle) |
| iout_cm_ua, iout_cm_null_ua | 0.02 uA (0.1 % of one side's 18.4 uA) |
| io_zero_na | 5 nA (0.05 mV at 100 uS) |
| fft_points | equal |

The iteration counts and gdd_na_per_v, which psrr_db holds, are listed as not compared, and any other figure fails. Every log must also name its own solver (KLU or SPARSE) in each of ngspice's "Using ... as Direct Linear Solver" lines. On the clean tree all 30 compared figures were equal to every printed digit. Note that the tuned benches stop their gate search within 1e-8 A/V of the target (0.01 %), so gm_us agrees by construction there and a solver error in the tuning shows in vdeg_v.

The timed runs are `taskset -c 6,7 make crosscheck` and the fault's command, in the worktree at 77655a5 and in a copy of it with tests/faults/klu_pivot_0p01.patch applied, on 2026-12-25 with other work on the machine's other cores.

| command | tree | wall (s) |
|---|---|---|
| `make crosscheck` | clean | 48.2, 51.4, 50.8 |
| `make crosscheck CROSSCHECK=core_hd3` | clean | 24.8, 25.2 |
| `make crosscheck CROSSCHECK=core_hd3` | patched | 23.6, 20.1 |

The fault run executes the scoped command on a clean and on a patched copy, so the cross-check and its fault take about 95 s together on two cores, against the plan's 4 minutes. `signoff run signoff/ota_degen.toml --only faults` took 58 s for all three faults on the same two cores. In the third whole run the seconds a run were:

| bench | KLU (s) | Sparse (s) |
|---|---|---|
| core_gm | 2.9 | 10.0 |
| core_hd3 | 5.5 | 18.5 |
| core_tune | 4.4 | 13.6 |
| mismatch_core, two samples | 2.0, 2.3 | 5.8, 11.4 |

With the patch, KLU at a pivot ratio of 0.01 did not run core_hd3 to the end at tt. The transient stopped at 12.48 us with "Timestep too small" at node xdut.vss__label7xt108, the deck went on to its FFT over the partial window and printed hd3_db = -6.24818 and fundamental_ua = 2.94662, and ngspice then printed "Error: incomplete or empty netlist". The cross-check reported both error lines, fundamental_ua 70.5 % apart and hd3_db 53.5 dB apart. The same patched deck, run by `signoff sim signoff/ota_degen.toml core_hd3 --corner ss,ff` beside the clean one, ran to the end at ss and ff and read -57.4484 and -59.4458 dB, against -57.3897 and -59.4318 dB from the clean deck, so there it stays within the 0.3 dB that the cross-check allows. The -6.2 dB of the earlier probe above matches the figure of this aborted transient. On the cell as fs::size re-sized it (M2 and M3 in 2 um fingers, 2026-12-26), the patched transient at tt stops at 2.44 us at the same node, before the FFT window, so the deck prints no hd3_db at all and the cross-check reports it missing beside the error lines (signoff run on a copy of the re-sized project). The fault entry's `says` is now "crosscheck: core_hd3 tt hd3_db missing from core_hd3", the line the cross-check prints for this abort (the fault run of `.ci/run` at 6f3a9b0 printed it).

## The drawn stage in make test

The fvf solve of the drawn stage and its compare came with tests/fvf.test, and the nine tables with more .op points in tests/tables.test. At 14dccec `.ci/run` on two cores took about 21.5 minutes (`CI=true taskset -c 0,1 bash .ci/run` on a clean clone beside ../shared, 2026-12-26): make test 868 s (529 passed, 0 failed), make build 34 s, make crosscheck 43 s, and signoff run from 945 s into the run, with its spec check at 213 s and its three faults at 120 s. The same command at b756d8f, which added one option test and a refactor of the Newton line search, took 2084 s (34.7 minutes) half an hour later: make test 1327 s (530 passed), make build 48 s, make crosscheck 98 s, signoff run from 1473 s, its spec check 441 s and its faults 168 s. The spec check and the cross-check run benches that neither commit touched, and they took twice as long as before, so the machine itself was slower during that run. We take the two runs as the spread of this machine, not as a cost of the refactor.

| step | 14dccec (s) | b756d8f (s) |
|---|---|---|
| make test | 868 | 1327 |
| make build | 34 | 48 |
| make crosscheck | 43 | 98 |
| signoff run | about 345 | about 611 |
| total | about 1290 | 2084 |

At 442832c, with the drawn stage's sizing (tests/fvfsize.test, which runs the README's first session as written), the fvf bench's tests and the sized stage's netlist in make build, `.ci/run` on two cores took 1400 s, 23.3 minutes (`HOME` empty, `CI=true taskset -c 4,5 bash .ci/run` on a clean clone beside ../shared, 2026-12-26, with other work on the other cores): make test 863 s (633 passed, 0 failed, 6 listed misses), make build 73 s, of which about 40 s is `fs::size` on the user's request, make crosscheck 39 s, and signoff run from 975 s into the run, its spec check 198 s and its three faults 228 s. The klu_pivot_0p01 fault now runs its patched transient to the abort at 2.44 us, and the three faults took 228 s against 120 s at 14dccec.

| step | 442832c (s) |
|---|---|
| make test | 863 |
| make build | 73 |
| make crosscheck | 39 |
| signoff run | about 425 |
| total | 1400 |

Each test file alone on two cores, one after another with `taskset -c 4,5` (tests/fvf.test on `taskset -c 6,7` beside them) at 4b08cbb on 2026-12-26, with other work on the machine:

| file | wall (s) |
|---|---|
| fvf.test | 356 |
| compare.test | 241 |
| thick_oxide.test | 78 |
| pass2.test | 75 |
| offset_methods.test | 62 |
| notch.test | 44 |
| tables.test | 42 |
| core_tune.test | 39 |
| chapter.test | 37 |
| core_methods.test, hd3_form.test | 27 each |
| stage.test | 16 |
| the other twelve | 45 together |

Most of fvf.test is `fvf-compare-drawn`, which runs core_gm, core_hd3 and 40 mismatch samples at tt, ss and ff on the schematic (126 ngspice runs, 137 s with four workers in the stage's own timing run) beside the fvf solve, about 5 s a corner. make test now takes 14.5 to 22 minutes on two cores, well past the plan's 6 minutes for installs, make test and make build together.

## Projection for release 1

The block's locked rows, its three faults and the stage's remaining rows, counted in runs on a netlist three times the stage's. The seconds a run were measured in one-thread runs of the new decks (one-off probes whose scripts are not kept) on a stand-in made of three extracted stages in one cell (6133 equations), at tt on 2026-12-25, except where the last column says otherwise. A bench of the block without a gate search is counted at the tuned bench's time.

| item | runs | s a run | CPU s | basis |
|---|---|---|---|---|
| gm, gm_code0, gm_code31 | 9 | 10.7 | 96 | core_gm on the stand-in |
| hd3 (hd3_stretch shares its runs), hd3_code_ends | 9 | 18.8 | 169 | core_hd3 on the stand-in |
| fault degen_double_width (hd3 again) | 3 | 18.8 | 56 | core_hd3 on the stand-in |
| idd, idd_code_ends | 9 | 2.0 | 18 | an operating point on the stand-in |
| fault tail_mirror_1p5 (idd again) | 3 | 2.0 | 6 | as idd |
| offset and psrr, one deck | 120 | 12.7 | 1524 | mismatch_core on the stand-in |
| vocm | 3 | 2.0 | 6 | as idd |
| cmfb_phase_margin | 3 | 10.7 | 32 | as gm |
| spur | 3 | 305 | 915 | assumed: 20 us at 27 ms a step (core_hd3's transient on the stand-in), 11,200 steps for 800 clock edges |
| biquad_span, biquad_monotonic | 3 | 60 | 180 | assumed: 32 operating points and .ac on two stand-ins |
| fault eq210_exponents_swapped | 1 | 30 | 30 | assumed: the sizer's crossed compare |
| fault guard_ring_removed | 1 | 10 | 10 | today's 1 s, on a larger layout |
| core_gm, core_hd3, core_tune (the stage's mismatch rows leave) | 9 | 3.4 | 31 | after run |
| drc, lvs, pex | | | 27 | three times today's 9 s |
| signoff run, on two cores | | | 1550 (25.8 min) | CPU s over two |

With make test at twice the 193 s of 2072f4b for the block's own tests, make build at 30 s and two minutes of installs on a fresh machine, release 1 came to about 35 minutes on two cores when this projection was made, against the target of 40 and the limit of 60. The mismatch samples are half of it and the spur bench a quarter. The spur's transient is the least certain line: its step count depends on how ngspice follows the counter's edges, and it has no short form yet.

make test has since grown to 868 s on two cores at 14dccec, the sizer's compares (compare.test and fvf.test) taking about two thirds of it, and stayed there at 442832c (863 s) with the drawn stage's sizing, while make build grew by about 40 s for `fs::size`. Counted from there, with three more minutes of the block's own tests, the cross-check's 43 s and signoff run's 25.8 minutes, release 1 comes to about 47 minutes on two cores: past the target of 40, inside the limit of 60. On the slower run at b756d8f the same count reaches the limit, since every step there took 1.5 to 2.3 times as long. The compares' ngspice runs on the schematic are the first place to look, for example the 80 mismatch samples at ss and ff that fvf.test's compare prints beside tt.

## Targets

| target | figure | state |
|---|---|---|
| extracted core_hd3 at tt at an eighth of its time or less, side by side | 1/217 | met |
| short form within 0.3 dB of the long form (schematic tt, ss, ff; extracted tt, ss) | 0.0195 dB at most | met |
| numerical floor below -100 dB | -142.7 dB | met |
| one-deck offset within 0.05 mV and PSRR within 0.1 dB of two decks, five samples | equal to every printed digit | met |
| `.ci/run` at most 25 minutes on two cores | 23.3 min at 442832c, 21.5 min at 14dccec, 34.7 min at b756d8f on a slower machine (6.6 min at 2072f4b) | missed on the slower run |
| `signoff run` at most 18 minutes of it | 7.1 min at 442832c, 5.7 min at 14dccec, 10.2 min at b756d8f (3.4 min at 2072f4b) | met |
| projection for release 1 at most 40 minutes | about 47 min from 14dccec (35 min from 2072f4b) | missed, as a projection |

## Not run

- The cross-check on eight cores. `.ci/run` as a whole with the cross-check step ran once on two cores, at a35a491 on 2026-12-25 (`CI=true taskset -c 0,1 bash .ci/run` on a clean clone beside ../shared): 805 s, of which make test 488 s, make build 19 s, make crosscheck 36 s and signoff run about 262 s (spec 196 s, faults 65 s).
- The full CI on eight cores after the change, and a run on a fresh machine whose installs are not yet there.
- `ac lin 2 100k 1meg` gave one frequency point in ngspice 45, so mismatch_core asks for `ac dec 1 100k 1meg`, which gives 100 kHz and 1 MHz exactly.
- The spur and biquad benches do not exist; their lines in the projection are assumptions, not measurements.
- The stand-in for the block is three stages side by side, without the CMFB and replica loops, whose feedback can cost Newton iterations that the stand-in does not show.
