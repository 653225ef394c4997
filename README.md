# farad-sizer

farad-sizer is a Tcl package (`package require faradsizer`, namespace `fs`) that sizes linearised transconductors on SKY130 (sky130A, 1.8 V), together with the blocks it sizes. Each block is carried through benches, a Magic layout, sign-off, extraction and hand-over views. The sizer follows the thesis chapter "Design of operational transconductance amplifiers" (chapter 2, in French, kept in the shared references).

Release 1 is `ota_degen`, a fully differential MOS-degenerated OTA with common-mode feedback and a 5-bit Gm code, proved in a gm-C biquad beside a 20 MHz counter. Its first cell is the input stage `ota_degen_core`, chosen by the input stage study in doc/input_stage_study.md.

## Set-up

Two commands do all of it on a fresh machine, from the project's root:

    make          # installs what is missing, builds every netlist and layout, runs signoff run signoff/ota_degen.toml
    make test     # installs what is missing, builds the layout, runs the tests (tests/all.tcl)

Both start with `make deps` (tools/deps), which installs the Debian packages the project uses (tcllib, patch, rsync) with apt-get when they are missing, says so, and stops with a clear message when a tool outside Debian is missing.

To size, simulate and compare the release's input stage from tclsh, in the project's root:

    lappend auto_path tcl
    package require faradsizer
    fs::size ota -topology degen -gm 100u -vin_pk 100m -hd3 -50 -ibias 20u -lmin 1
    fs::size ota -topology crossed -gm 100u -ratio 2
    fs::bench ota degen -corners {tt ss ff sf fs} -mc 40 -seed 7
    fs::compare ota degen

`fs::size` keeps each design under build/designs/ as a Tcl dict and returns its name (`ota_degen`), so the same commands can be split over two sessions:

    # first session
    lappend auto_path tcl
    package require faradsizer
    fs::size ota -topology degen -gm 100u -vin_pk 100m -hd3 -50 -ibias 20u -lmin 1
    fs::size ota -topology crossed -gm 100u -ratio 2

    # second session
    lappend auto_path tcl
    package require faradsizer
    fs::bench ota degen -corners {tt ss ff sf fs} -mc 40 -seed 7
    fs::compare ota degen

`make readme` runs these commands as written, once in one session and once in two (benches/readme.tcl). `fs::design ota degen` returns the kept dict.

For `degen`, `fs::size` sizes two forms and prints both: the chapter's degenerated pair, from square law (pass 1) corrected on gm/ID tables of the kit swept in ngspice (pass 2), and the drawn stage, a flipped voltage follower a side, sized by its own rules on the same tables and evaluated by a solve of its netlist (Sizer note, section "Sizing the drawn stage"). `-stage pair` or `-stage fvf` sizes one form. The drawn stage is kept when it meets the request, and `fs::size` then writes its netlist, designs/ota_degen/ota_degen_core.spice, from which the layout is drawn. A form that misses is printed with its best figures, and the command fails only when no form meets the request. On the user's request the pair misses -50 dB at ss and ff, and the drawn stage is kept. The other topologies (basic, crossed, adaptive) have the chapter's form alone.

`fs::bench ota T -corners {...} -mc N -seed S` simulates a kept design with ngspice at each corner and over N mismatch samples and prints a table of design figures. For the drawn stage it runs the stage's own benches (Gm, HD3, offset, supply current and PSRR). `fs::compare ota T` prints the prediction beside the simulated figures with the list of misses: for the pair, pass 1 and pass 2 against Gm and HD3 at tt, and for the drawn stage, the solve against its benches at tt, ss and ff. Both run the signal at the specification's 100 kHz unless `-frequency` says otherwise. `fs::compare chapter` sets the chapter's worked values beside the kit's.

## Tools

| tool | used for |
|---|---|
| tclsh 8.6 with tcllib | the package, its tests and the study runner |
| ngspice | every bench, study and test simulation (sky130A models from libs.tech/combined) |
| magic | layouts, drawn in batch with the kit's device generators |
| netgen | LVS, run by signoff |
| klayout through $PYTHON_EXE | the own layout checks in checks/ |
| xschem | schematic views (later releases) |
| openvaf | Verilog-A views (later releases) |
| signoff | the project's sign-off command |

`signoff run signoff/ota_degen.toml` is the sign-off. Only a last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the one list of what is unmet or not yet built.

## Other targets

| target | what it does |
|---|---|
| `make layout` | draws build/ota_degen_core/ota_degen_core.gds with Magic |
| `make core` | runs the core benches with `signoff sim` on the schematic and on the extracted netlist at tt, ss and ff, and prints the headroom of every device from both (benches/core_margins.tcl); it also runs the 40 mismatch samples of mismatch_core on the schematic |
| `make shares` | prints each device's share of the input offset from 1 mV gate steps at tt, ss and ff, for the cell and for the sizes it was first drawn with (benches/offset_shares.tcl) |
| `make guard` | runs the guard-ring check, checks/guard_ring.py, on the built layout |
| `make original` | compares the built layout with the kit's cells (checks/original.py), in place of signoff's original check, which signoff runs for cell libraries only |
| `make thick` | runs the kit's full KLayout deck with its FEOL rules on and judges its thick-oxide rules on the built layout (checks/thick_oxide.py), in place of signoff's drc, which leaves those rules out |
| `make tuning` | runs the tuning study (study/tuning/) for every degeneration candidate at the eleven points and prints one line a candidate with its least room below vdd, least gate voltage and worst HD3 (doc/tuning_study.md) |
| `make study` | runs the input stage study (study/input_stage/run.tcl) for every candidate, and the drawn cell before and after its offset repair; it ends with an error because two variants, kept as records, cannot be tuned at every point (doc/input_stage_study.md) |
| `make squarelaw` | fits the square-law constants of nfet_01v8 and pfet_01v8 from ngspice sweeps into tables/sky130/squarelaw.csv (tables/sky130/fit_squarelaw.tcl), which the sizer's first pass reads |
| `make tables` | sweeps the gm/ID and gm/gds tables of nfet_01v8, pfet_01v8 and nfet_03v3_nvt at tt, ss and ff into tables/sky130/ (tables/sky130/sweep.tcl), which the sizer's second pass reads |
| `make hd3long` | runs core_hd3 beside its long form (two settling and four measured periods of 4096 points, which make writes from core_hd3.sp) on the schematic at tt, ss and ff and on the extracted netlist at tt and ss, and fails when the two differ by more than 0.3 dB (study/hd3long/compare.tcl) |
| `make crosscheck` | runs core_gm, core_hd3, core_tune and two samples of mismatch_core once at tt on the extracted netlist beside their Sparse forms, which make build writes from each deck without its `.option klu` line, and fails unless each figure agrees within its limit (benches/crosscheck.tcl, doc/ci_time.md). `CROSSCHECK=core_hd3` narrows it to one bench |
| `make compare` | sizes each request of benches/sizer/requests.txt, simulates it at tt and prints predicted against simulated Gm and HD3 (benches/sizer/compare.tcl); it fails on any miss, and every miss stands in signoff/pending (doc/sizer.md) |
| `make notch` | holds the beta ratio of eq. 2.10 to the notch of the crossed pairs' cubic term that ngspice finds over pair 2's width, on the fixed pair 1 of tests/cases/notch/pair1.txt (benches/sizer/notch.tcl, doc/sizer.md); it is the command of the eq210_exponents_swapped fault |
| `make stage` | runs core_gm, core_hd3 and 40 mismatch samples on the drawn stage at tt, ss and ff, then core_gm and core_hd3 slowed to 1 kHz, and prints the tables that the sizer's prediction of the stage is compared with (benches/stage.tcl, doc/sizer.md) |
| `make readme` | runs the example commands above as written, in one tclsh session and then in two, from the project's root, and fails when a session fails (benches/readme.tcl); the bench's 210 ngspice runs make it a long target, so CI runs the first session's two commands alone, in tests/fvfsize.test |
| `make chapter` | recomputes the chapter's worked values at its own sizes on the kit and prints them beside the chapter's (benches/chapter/run.tcl) |
| `make signoff` | `signoff run signoff/ota_degen.toml` alone |

CI (.ci/run) runs with an empty HOME: `make deps`, `make test`, `make build`, `make crosscheck`, prints signoff/pending and runs `signoff run signoff/ota_degen.toml` whole, printing the time of each step. On two cores (`CI=true taskset -c 0,1 bash .ci/run` on a clean clone at 2072f4b, 2026-12-25) it took 6.6 minutes against its limit of 60: 3.2 minutes of tests and 3.3 minutes of signoff run, whose spec check makes 129 extracted runs. The same run at 1c9fd84, before the HD3 bench was shortened and the core benches moved to KLU, took 34.2 minutes. At 316d325, with the sizer's compare and chapter tests and the eq. 2.10 fault, it took 10.1 minutes on two cores (2026-12-25): 6.2 minutes of tests, 20 s of build and 3.5 minutes of signoff run. doc/ci_time.md has both runs step by step and bench by bench, and projects about 35 minutes for release 1. At a35a491, with the notch check, the solver cross-check and the klu_pivot_0p01 fault, it took 13.4 minutes on two cores (2026-12-25): 8.1 minutes of tests, 19 s of build, 36 s of `make crosscheck`, which holds the extracted KLU benches to ngspice's default solver, and 4.4 minutes of signoff run, 65 s of it in the three faults. At 14dccec, with the nine tables and the fvf solve of the drawn stage and its compare, it took about 21.5 minutes on two cores (2026-12-26): 14.5 minutes of tests, a third of them in tests/fvf.test, 34 s of build, 43 s of cross-check and 5.7 minutes of signoff run. The same run at b756d8f took 34.7 minutes, every step slower, the untouched spec check twice as long (doc/ci_time.md). At 442832c, with the drawn stage sized by `fs::size` and its netlist rebuilt in make build, it took 23.3 minutes on two cores (2026-12-26): 14.4 minutes of tests, 73 s of build, 39 s of cross-check and 7.1 minutes of signoff run.

`make build` rebuilds the square-law constants and all nine gm/ID tables under build/tables/sky130/ (eleven ngspice runs, the tables' nine in about 25 s on two cores), and signoff's rebuilt check holds the committed files in tables/sky130/ to those copies byte for byte. The tables are swept whole in CI because the sweep is that short. It also writes the long form of core_hd3 for `make hd3long` and tests/hd3_form.test, and the Sparse forms of the short KLU benches for `make crosscheck`. Last, it runs the user's degen request through `fs::size` (designs/ota_degen/size.tcl) with the stage's netlist written to build/sized/, and the rebuilt check holds the committed designs/ota_degen/ota_degen_core.spice to it, so the signed-off stage is the sizer's output.

## Files

| folder | contents |
|---|---|
| tcl/faradsizer/ | the package |
| tables/sky130/ | generated device tables of the sizer and their generator |
| templates/sky130/ | the sizer's netlist templates, one a topology |
| designs/ota_degen/ | schematics of ota_degen and its cells |
| benches/ | ngspice benches run by signoff, the sizer's benches (sizer/) and the chapter's circuits (chapter/) |
| layout/ | Magic Tcl |
| checks/ | own checks (guard ring, originality, thick-oxide rules) |
| study/ | study decks and their runner, the tuning study's candidates, and the first sizes of ota_degen_core as a record |
| signoff/ | sign-off configuration, the locked specification, pending |
| tests/ | tcltest files, cases/ (own inputs), fixtures/ (taken from elsewhere), faults/ (planted bugs) |
| doc/ | design notes, studies and the review table |
