Design review table
===================

The design review of the plan has ten findings (DR-1 to DR-10), the second review of the plan adds four cases (R2-1 to R2-4), the review of the block step around the drawn input stage adds five more (DR-11 to DR-15), the review of the block around the re-sized stage adds four (DR-16 to DR-19), and the review of the sizer's form for the drawn stage, the crossed notch check and the solver cross-check adds seven (DR-20 to DR-26), all of which this table holds. Each row names the case, the test or run that covers it, or the part of the plan that will, and its state. A state of *covered* means that the named test or run exists and runs in CI or in the named study; *open* means that the part is not built yet, and the case stands in signoff/pending under the key given.

.. list-table::
   :header-rows: 1
   :widths: 8 34 40 18

   * - ID
     - Case
     - Covered by
     - State
   * - DR-1
     - The plain degenerated pair cannot hold HD3 at -50 dB at 100 mV peak and 100 uS inside the current budget.
     - The input stage study (doc/input_stage_study.md, ``make study``) compares three stages at tt, ss, ff, the crossings and the bias spread. The plain pair needs 72 uA and still misses at high sheet resistance; the flipped-voltage-follower stage holds -54.2 dB or better at every point on 35.9 uA and is drawn. The core benches core_gm and core_hd3 measure it on the schematic and after extraction (``make core``, and the stretch rows core_hd3 and core_idd in ``signoff run``).
     - covered for the input stage; open for the whole block (ota_degen:spec:hd3)
   * - DR-2
     - The tuning code moves only part of 1/Gm, so gm_code0 and gm_code31 fail with a DAC of I_UNIT (48 + code).
     - Pass 2 of the sizer prints Gm at codes 0, 16 and 31 at tt, ss and ff and the largest DAC offset a that holds both code ends with 5 % margin (doc/sizer.md). ``pass2-code-closed-form`` in tests/pass2.test holds Gm at code 16 to 1/(2/gm + R (1 + gmb/gm)) within 1 %, and ``pass2-dac-offset`` holds a and a + 1 to the code ends. For the user's degen request no a holds both ends at ss. The gm_code0 and gm_code31 rows on the whole block are still to come.
     - covered for the sizer; open for the block (ota_degen:spec:gm_code0, ota_degen:spec:gm_code31)
   * - DR-3
     - A beta-multiplier reference is PTAT, so idd fails hot and HD3 fails cold.
     - The bias reference of the whole block with its bias and supply benches. The input stage study already runs the stage with its bias spread (the rhigh and rlow points). The study also found that ngspice leaves out the xhigh_po card's temperature coefficients, which the reference must allow for.
     - open (ota_degen:spec:idd)
   * - DR-4
     - Tail headroom at the input trough is below the plan's figure, and ss at -40 C is worst.
     - The study prints the least V_DS - V_dsat of every tail and load with the input at its trough at every point, ss_cold among them, and the input devices apart. core_bias prints the same for the drawn cell at the trough and the peak on the schematic, and core_margins with benches/core_margins.tcl on the extracted netlist (``make core``).
     - covered for the input stage; the bias bench of the whole block is open (ota_degen:spec:idd)
   * - DR-5
     - The CMFB as planned has about 6 degrees of phase margin.
     - The cmfb bench of the whole block, with a transient step as its second method.
     - open (ota_degen:spec:cmfb_phase_margin)
   * - DR-6
     - The tables miss the triode region of the degeneration devices.
     - The tables of tables/sky130/ carry a triode grid from -0.2 to 0.2 V in 5 mV steps, read by monotone cubic interpolation (doc/sizer.md). tests/tables.test holds interpolated I_D to a direct ngspice .op at three off-grid points within 0.2 %, one of them in triode near V_DS = 0, and ``pass2-against-ngspice`` holds the solve of a degenerated pair on the tables to an ngspice .dc of the same circuit (Gm within 0.2 %, HD3 within 0.2 dB). sizer:predicted:degen is still to come.
     - covered for the tables; open for the compare (sizer:predicted:degen)
   * - DR-7
     - Pass 2 corrected Gm only, and the user's degen example is infeasible as first posed.
     - Pass 2 adjusts Gm and HD3 together for at most 20 steps and stops with the best figures and the target out of reach (doc/sizer.md). ``pass2-user-commands`` in tests/pass2.test runs the user's degen command and expects HD3 at or below -50 dB or that error. It gives the error: best HD3 -43.9 dB at ff (-63.2 dB at tt), Gm 100.03 uS at tt.
     - covered
   * - DR-8
     - The eq. 2.10 fault would pass the check named to catch it.
     - The unit test ``sizer-crossed-cancels`` in tests/sizer_pass1.test expands the transfer of pass 1's crossed sizes at ratio 2 and 4 without the eq. 2.10 code and holds its cubic coefficient under 1 % of one pair's. Pass 1's predicted HD3 leaves the cubic term out, so it rests on the cancellation (doc/sizer.md). ``fs::compare ota crossed`` simulates a basic pair of the same Gm and current beside the crossed pairs and holds the simulated cancellation gain to pass 1's within 20 %. The patch tests/faults/eq210_exponents_swapped.patch and its [[fault]] entry run that compare on the user's command. With the patch, both ``sizer-crossed-cancels`` and the compare fail (``fault-eq210-unit``, ``fault-eq210-patched`` in tests/compare.test; gain -18.3 dB simulated against 12.8 dB claimed). Without it, the compare misses as well (-25.7 dB against 2.9 dB, ``fault-eq210-clean``, a listed miss). The basic pair of the same Gm and current needs about four times the crossed pairs' overdrive, which puts the crossed pairs in moderate inversion on the kit's devices, and there the cubic terms of eq. 2.10 leave a residual well above pass 1's fifth-order figure. A scan of ratios 1.3 to 2, L 1 to 4 um and peaks of 0.6 to 0.9 of the range on the kit's tables (2026-12-25, not kept) found the two within 20 % only at single peaks where the residual and the fifth order happen to cancel.
     - covered for the unit test with and without the patch, and for the fault run through the notch check of DR-20; the compare's cancellation gain stays a listed miss (sizer:predicted:crossed)
   * - DR-9
     - The replica loop would cancel a doubled degeneration device if the replica shared its sizes entry.
     - The replica's own sizes entry and the planted degen_double_width fault.
     - open (fault:degen_double_width)
   * - DR-10
     - Bad input reached the solver.
     - The bad-input cases of tests/cases/sizer/bad_requests.txt, run by tests/sizer_pass1.test, among them -ibias 10u, -ibias 8u, -gm 100, -topology foo and -kit nokit. Each must fail with one line naming the option, leave its folder empty and stop tclsh with a non-zero exit. Pass 2's Newton stops with an error when the residual is not below 1 nA after 50 iterations (``pass2-newton-impossible``, ``pass2-newton-residual`` in tests/pass2.test).
     - covered
   * - R2-1
     - The crossings study could pass a block whose tails have collapsed, because only the shortest bench ran at ss, -40 C, 1.62 V.
     - The input stage study runs the HD3, Gm and headroom figures at both crossings (ss_cold, ff_hot). For the whole block, every crossing must run gm at codes 0, 16 and 31, hd3, supply, bias, cm, cmfb and start-up from zero, held to the table's limits.
     - covered for the input stage; open for the block (crossings:ota_degen)
   * - R2-2
     - Poly resistor spread was left out of the current budget and the stage choice until after layout.
     - The study runs every candidate with the bias 18 % high (ss_rlow) and 13 % low (tt_rhigh, ss_rhigh, ff_rhigh), which is the xhigh_po sheet spread of the kit's ll and hh corners, and measures that spread itself. The block must size idd at low resistance and HD3 and gm_code31 at high resistance.
     - covered for the input stage; open for the block (ota_degen:spec:idd, ota_degen:spec:gm_code31)
   * - R2-3
     - The spur bench passes by symmetry whatever the supply coupling, because it has no mismatch.
     - The spur bench must run with mismatch over fixed seeds that include the worst psrr sample and print the worst tone.
     - open (digital:counter_supply_load)
   * - R2-4
     - The basic and crossed equations use a different Gm and I_P from the project's definitions.
     - Pass 1 must restate eq. 2.3, 2.10 and 2.12 to 2.16 in the project's Gm (one output) and I_P (one side), with a test that basic equals degen at R = 0 in Gm and HD3.
     - open (sizer:pass1:basic, sizer:pass1:crossed, sizer:pass1:adaptive)
   * - DR-11
     - The drawn input stage misses the offset row: 3-sigma of 16 to 18 mV over 40 samples, 55 % of it in the follower.
     - The stage is re-sized (doc/ota_degen_core.md). mismatch_core, one deck for offset and PSRR, runs over 40 samples at tt, ss and ff after extraction in ``signoff run`` (stretch rows core_offset, at most 7 mV, and core_psrr, at least 40 dB). tests/offset_methods.test holds the hand sum of the gate-step sensitivities to the sample sigma at tt, and the null search to -i_o(0)/Gm. ``make shares`` prints the device shares before and after.
     - covered for the input stage; open for the whole block (ota_degen:spec:offset)
   * - DR-12
     - The degeneration gate runs out of supply at ss for 115 uS.
     - The tuning study (doc/tuning_study.md, ``make tuning``) tuned six degeneration schemes for 80, 100 and 121 uS at eleven points and chose four native thick-oxide devices in series: the gate stays 0.52 V or more below vdd and 0.59 V or more above vss over the window. core_tune holds vdd - vdeg at 80 and 121 uS to at least 0.25 V after extraction at tt, ss and ff in ``signoff run`` (stretch rows core_tune_room_80, core_tune_room_121, with core_tune_floor at 0.3 V). tests/core_tune.test checks the gates against the DC slope of the cell.
     - covered for the input stage; open for the block (ota_degen:spec:gm_code0, ota_degen:spec:gm_code31)
   * - DR-13
     - Gm follows the poly sheet through the replica, and ngspice leaves out the xhigh_po temperature law.
     - The tuning study applies the xhigh_po card's temperature law, with the point's sheet, in its deck's own control code: to the poly resistor of the poly candidate, and in one run of the chosen scheme to the bias current as well. tests/core_tune.test holds the deck's factor to the card's law worked by hand at ss_rhigh. The gm rows of the block at both sheet ends remain; the pending reason of gm_code0 names the low sheet resistance, where code 0 binds.
     - covered in the tuning study; open for the block (ota_degen:spec:gm_code0, ota_degen:spec:gm_code31)
   * - DR-14
     - Supply ripple reaches the output through vdeg in a mismatched sample.
     - mismatch_core puts the bench's bias diode on the rippled supply and holds the input stage alone; vdeg is a quiet source there. The block's psrr bench with the replica loop driving vdeg covers the case.
     - open (ota_degen:spec:psrr)
   * - DR-15
     - The planted faults name devices that the drawn stage does not have.
     - The tail_mirror_1p5 and degen_double_width entries of the block, written for the stage as drawn.
     - open (fault:tail_mirror_1p5, fault:degen_double_width)
   * - DR-16
     - The code window misses gm_code31 at ss, because R_G's temperature law goes straight into Gm.
     - The replica loop and DAC of the bias step, with a and m set against gm_code0 and gm_code31 at tt, ss and ff and at the two crossings of transistors against passives.
     - open (ota_degen:spec:gm_code0, ota_degen:spec:gm_code31, crossings:ota_degen)
   * - DR-17
     - The replica reads R_deg wrongly with its lower end at the follower-source level.
     - A bench of the replica's error against a held vdeg at tt, ss and ff and codes 0 and 31, and Gm at code 16 over 40 mismatch samples, both with the replica loop.
     - open (ota_degen:spec:gm)
   * - DR-18
     - The current budget leaves out the vbp diode.
     - The supply bench of the block at ss, code 31 and at the low-sheet crossing, printing each branch's current, with the vbp diode at a quarter of I_B.
     - open (ota_degen:spec:idd, ota_degen:spec:idd_code_ends)
   * - DR-19
     - The block's signoff run cannot fit CI: an extracted core_hd3 run took 10 to 14 minutes and the mismatch rows ran two decks a sample.
     - doc/ci_time.md. core_hd3 runs one settling and one measured period of 128 points, and its core benches factor with KLU at a pivot ratio of 0.1. An extracted core_hd3 run at tt fell from 588 to 2.7 CPU seconds in one side-by-side run. The short form reads within 0.03 dB of the long one at tt, ss and ff on the schematic and at tt and ss extracted (``make hd3long``), and tests/hd3_form.test holds it to the long form at tt within 0.3 dB, reads its floor on a linear stand-in below -100 dB and checks that a window of no whole number of periods is refused. Offset and PSRR share mismatch_core, one model load a sample. The timed ``.ci/run`` on two cores and the projection for release 1 are in doc/ci_time.md.
     - covered
   * - DR-20
     - The crossed compare cannot catch the eq. 2.10 fault, because on the user's request both pairs sit in weak inversion and c3 has no notch at any beta ratio.
     - ``make notch`` (benches/sizer/notch.tcl) sweeps pair 2's width around a fixed pair 1 in strong inversion (tests/cases/notch/pair1.txt, gm/ID 7.96 /V at tt), finds the sign change of c3/c1 and holds its beta ratio to pass 1's eq. 2.10 within 20 %: 1.397 against 1.260 at tt (+10.8 %), 1.438 at ss and 1.337 at ff (doc/sizer.md). It is the command of the eq210_exponents_swapped fault, which signoff counts caught (-82.5 % with the patch). tests/notch.test holds the finder at 19 % and 21 % on both sides, on a table of one sign, at the sweep's end, with two sign changes and with bad runs, and holds the notch of pass 2's table solve within 5 % of ngspice's (-0.24 %). ``fs::compare ota crossed`` prints the finder's result on the user's request (no notch for beta1/beta2 0.5 to 8), a listed miss beside the cancellation gain.
     - covered; the user's request stays open (sizer:predicted:crossed)
   * - DR-21
     - A solver setting can misread an extracted figure, and nothing in CI held the KLU benches to another solver.
     - ``make crosscheck`` in .ci/run, after ``make build``: core_gm, core_hd3, core_tune and two samples of mismatch_core run once at tt on the extracted netlist with KLU and again in their Sparse forms, which make build writes without the ``.option klu`` line and checks to differ by that line alone. benches/crosscheck.tcl holds every figure to its limit (HD3 0.3 dB, Gm 0.1 %, gate voltages 1 mV, vos 0.05 mV, psrr 0.5 dB, and the others in doc/ci_time.md), fails on an error line, a missing, unknown or garbled figure, a missing form or a log that names the other solver, and is tested on written run folders in tests/crosscheck.test. The planted tests/faults/klu_pivot_0p01.patch and its [[fault]] entry run the cross-check scoped to core_hd3, which signoff counts caught. On the layout before the sizer re-sized M2 and M3 the patched KLU transient at tt stopped at 12.48 us with "Timestep too small" and the deck read -6.25 dB from the partial window; on the re-sized cell it stops at 2.44 us, before the FFT window, so the deck prints no HD3 and the cross-check reports hd3_db missing beside the error line. The fault's entry therefore looks for the cross-check's line that core_hd3's hd3_db at tt is missing. At ss and ff the same patch ran to the end within 0.06 dB of the clean deck on the earlier layout. The case of a silent misread was therefore not reproduced here.
     - covered
   * - DR-22
     - The fvf rules do not determine the drawn stage: its lengths were untabled, string counts of 2, 4 and 6 all meet the room, sizing areas to the 7 mV offset share would shrink every device to 0.40 of drawn, the I_B rule gave only a bound and k had no rule.
     - Every L, k, the string's count and L, and each gm/ID are options of ``fs::size`` with the drawn stage's values as defaults and their reasons in the Sizer note, section "Sizing the drawn stage"; the tool sizes I_B (1.38 Gm v_pk / k, whose margin leaves M2 about 4 % of I_B at the top of the code's span) and every width from its current and gm/ID on the tables, in whole fingers, and the string's fingers for the tuning room; the offset is a check against 7 mV at 3 sigma. ``fvfsize-drawn-current`` and ``fvfsize-drawn-widths`` in tests/fvfsize.test hold the user's command to the stage as drawn (tests/cases/fvfsize/drawn.spice): I_B 4.6 uA against 4.6, every width within 20 % or at its finger count. M2 and M3 came back in 2 um fingers (4 and 12 um against 4.4 and 13.2 um in 2.2 um fingers), so the cell was re-sized to the tool's output, which still meets every stage row in ``signoff run``. ``fs::size`` writes designs/ota_degen/ota_degen_core.spice, and signoff's rebuilt check holds it to the copy that ``make build`` sizes.
     - covered
   * - DR-23
     - A DC half-circuit solve misses the drawn stage's HD3: holding the string's midpoint moved the DC HD3 by 8.3 dB at tt, and at 100 kHz the follower loop's gain falls with the 340 fF of M2's and M3's gates on d1, so even an exact DC solve misses the 100 kHz bench by 10 to 13 dB.
     - The fvf solve (tcl/faradsizer/fvf.tcl) takes both sides of the stage from its netlist with every inner net an unknown, and HD3 at 100 kHz comes from a periodic solve of the same equations with the tabled gate capacitances (86 and 254 fF on d1 at tt). ``fs::compare ota degen -stage fvf`` holds it to core_hd3 within 20 % on the linear ratio: -64.1 against -63.4 dB at tt, -62.2 against -61.1 dB at ss and -62.9 against -61.7 dB at ff (``fvf-compare-drawn`` in tests/fvf.test, doc/sizer.md). ``fvf-dc-against-1khz`` holds the DC solve to core_hd3 slowed to 1 kHz within 20 % (-73.1 against -73.7, -74.0 against -74.0 and -65.1 against -63.9 dB). The DC solve first missed by 10 dB at tt, because the saturation grid had no V_DS node between 0.2 and 0.4 V, where M2 sits in the knee; the node at 0.3 V brought it to 0.6 dB. Hand circuits in tests/fvf.test hold the small-signal solve to G1 G2 / (G1 + G2 + jwC), the periodic solve's fundamental to the same divider within 0.5 %, and both HD3 paths to a cubic conductance's closed form.
     - covered
   * - DR-24
     - A notch check on a full request would leave the supply and the tables, since the basic pair of the same Gm and the patched pair 2 need about 1.5 V of overdrive.
     - The notch command takes only the ratio from pass 1's eq. 2.10 code (``fs::squarelaw::notch_ratio``) and never sizes or solves the patched pairs; pair 1 is fixed in tests/cases and refused outside square law's range, the tables or the supply (``notch-case-range``). signoff's fault run finds the command passing on the clean copy and failing with the patch, printing its miss.
     - covered
   * - DR-25
     - The native device's triode table does not fit the tables' budget on the existing form, and the pfet lengths of the drawn stage add more.
     - The pfet's triode grid is gone, and each grid has lengths and V_SB nodes of its own: nfet_03v3_nvt at L 0.9 um and W 1.8 um, V_DS -50 to 50 mV in 5 mV steps, V_SB 0 to 0.6 V in 0.1 V steps and V_GS 0 to 1 V in 50 mV steps; nfet_01v8 at L 3.55 um and V_SB 0.6 V and V_DS 0.3 V in its saturation grid; pfet_01v8 at L 6 and 9 um and V_SD 1.8 V. The nine tables take 9,443,314 bytes against the generator's gate of 9,500,000 (doc/sizer.md), and the rebuilt check holds the three new files as the six old. tests/tables.test holds them to a direct ngspice .op within 0.2 %: the string device at tt, ss and ff (+0.0001 %, -0.0003 %, +0.0001 %), the feedback device at L 3.55 um (+0.0056 %) and the follower source at L 9 um (+0.0012 %), and each new limit is read exactly at its edge and refused just past it.
     - covered
   * - DR-26
     - The default solver runs two to three times slower than KLU on the extracted stage, so a cross-check of every bench, or a fault run of the whole cross-check, would overrun its budget.
     - Only the short benches are cross-checked, once at tt, and the klu_pivot_0p01 fault runs the cross-check scoped to core_hd3. With ``taskset -c 6,7`` at 77655a5 the whole cross-check took 48 to 51 s and the scoped command 20 to 25 s on each copy, about 95 s with the fault run against the plan's 4 minutes (doc/ci_time.md). Sparse took 3 to 5 times KLU's time a run. No long bench exists yet; the spur bench will need a short form for it.
     - covered for the core benches; the block's benches are not written
