SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PYTHON_EXE

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_GDS := build/ota_degen_core/ota_degen_core.gds
STUDY := plain fvf reuse

.PHONY: all build deps layout guard original thick core shares test signoff study tuning squarelaw tables hd3long crosscheck compare notch chapter stage readme clean

all: build signoff

HD3_LONG := build/study/hd3long/core_hd3_long.sp
TABLES := $(foreach device,nfet_01v8 pfet_01v8 nfet_03v3_nvt,$(foreach corner,tt ss ff,build/tables/sky130/$(device)_$(corner).csv))
SHORT_KLU := core_gm core_hd3 core_tune mismatch_core
SPARSE := $(SHORT_KLU:%=build/sparse/%_sparse.sp)

SIZED := build/sized/ota_degen/ota_degen_core.spice

build: deps layout build/tables/sky130/squarelaw.csv $(TABLES) $(HD3_LONG) $(SPARSE) $(SIZED)

deps:
	@tools/deps

layout: $(CORE_GDS)

$(CORE_GDS): designs/ota_degen/ota_degen_core.spice layout/ota_degen_core.tcl layout/devices.tcl layout/centroid.tcl layout/guard.tcl layout/route.tcl
	@mkdir -p $(@D)
	$(MAGIC) layout/ota_degen_core.tcl </dev/null > build/ota_degen_core/magic.log 2>&1 || { tail -n 30 build/ota_degen_core/magic.log; exit 1; }
	@test -s $@ || { echo "layout: $@ was not written"; exit 1; }

# The stage's netlist as fs::size writes it for the user's request, which signoff's
# rebuilt check holds the committed designs/ota_degen/ota_degen_core.spice to
$(SIZED): designs/ota_degen/size.tcl $(wildcard tcl/faradsizer/*.tcl) $(wildcard tables/sky130/*.csv)
	@mkdir -p build/sized
	tclsh designs/ota_degen/size.tcl -out build/sized > build/sized/size.txt 2>&1 || { tail -n 30 build/sized/size.txt; exit 1; }
	@tail -n 1 build/sized/size.txt
	@test -s $@ || { echo "sized: $@ was not written"; exit 1; }

guard: $(CORE_GDS)
	$(PYTHON_EXE) checks/guard_ring.py $(CORE_GDS) --cell ota_degen_core

# The core benches at tt, ss and ff on the schematic and the extracted layout, and
# the mismatch samples of the offset and PSRR bench on the schematic (signoff run
# takes them after extraction)
core: $(CORE_GDS)
	signoff sim signoff/ota_degen.toml core_gm core_hd3 core_bias core_margins --schematic -j 4 --out build/core/schematic
	signoff sim signoff/ota_degen.toml core_gm core_hd3 core_margins -j 4 --out build/core/extracted
	signoff sim signoff/ota_degen.toml mismatch_core --schematic -j 4 --out build/core/samples
	tclsh benches/core_margins.tcl build/core/schematic
	tclsh benches/core_margins.tcl build/core/extracted

# Offset shares from 1 mV gate steps at tt, ss and ff, for the cell as drawn and
# for the sizes it was first drawn with, on the bias of those sizes
BEFORE := study/input_stage/core_before.spice
BEFORE_BIAS := 2.5u,10,2,5

shares:
	for corner in tt ss ff; do \
	    tclsh benches/offset_shares.tcl -corner $$corner -jobs 4 -out build/shares/after; \
	    tclsh benches/offset_shares.tcl -corner $$corner -cell $(BEFORE) -bias $(BEFORE_BIAS) -jobs 4 -out build/shares/before; \
	done

# Stands in for signoff's original check, which signoff runs for cell libraries only
original: $(CORE_GDS)
	$(PYTHON_EXE) checks/original.py $(CORE_GDS) --cell ota_degen_core

# Stands in for the thick-oxide rules that signoff's drc leaves out (HVI spacing, poly
# across the HVI edge), from the kit's full KLayout deck with FEOL on
thick: $(CORE_GDS)
	$(PYTHON_EXE) checks/thick_oxide.py $(CORE_GDS) --cell ota_degen_core

# Predicted against simulated Gm and HD3 at tt for the requests of
# benches/sizer/requests.txt; fails on any miss
compare:
	tclsh benches/sizer/compare.tcl

# The beta ratio of eq. 2.10 against the notch of the cubic term that ngspice
# finds over pair 2's width, on the fixed pair 1 of tests/cases/notch/pair1.txt
notch:
	tclsh benches/sizer/notch.tcl

# The chapter's worked values recomputed on the kit, beside the chapter's
chapter:
	tclsh benches/chapter/run.tcl

# The drawn stage's simulated figures for the sizer's compare: Gm, supply current,
# HD3 and 40 offset samples at tt, ss and ff at 100 kHz, then Gm and HD3 with the
# benches slowed to 1 kHz, where the stage is quasi-static
stage:
	nice tclsh benches/stage.tcl build/stage/100khz -corners 'tt ss ff' -samples 40 -jobs 4
	nice tclsh benches/stage.tcl build/stage/1khz -corners 'tt ss ff' -samples 0 -jobs 4 -frequency 1k

# The README's example commands as written, in one tclsh session and in two
readme:
	nice tclsh benches/readme.tcl

test: deps layout $(HD3_LONG)
	tclsh tests/all.tcl

signoff:
	signoff run signoff/ota_degen.toml

# The current-reuse stage once more with the standard pfet_01v8, which the cell's
# device set holds, in place of pfet_01v8_lvt
REUSE_STD := build/study/input_stage/reuse_std.sp

# The plain pair with an nfet_01v8 pair, the second review's case of tails that
# collapse at ss, -40 C while the supply current still passes
PLAIN_STD := build/study/input_stage/plain_std.sp

study: $(REUSE_STD) $(PLAIN_STD)
	mkdir -p build/study/xhigh_po
	cd build/study/xhigh_po && printf 'set num_threads=1\n' > .spiceinit && \
	    ngspice -b ../../../study/input_stage/xhigh_po_spread.sp > run.out 2>&1 && grep -E '^(corner|tt|ll|hh|lh|hl) ' run.out
	mkdir -p build/study/triode
	cd build/study/triode && printf 'set num_threads=1\nset ngbehavior=hsa\n' > .spiceinit && \
	    { head -n 1 ../../../study/input_stage/triode.sp; \
	      echo '.lib "$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice" tt'; \
	      tail -n +2 ../../../study/input_stage/triode.sp; } > deck.sp && \
	    ngspice -b deck.sp > run.out 2>&1 && grep ' = ' run.out
	failed=""; \
	for candidate in $(STUDY) $(REUSE_STD); do \
	    tclsh study/input_stage/run.tcl $$candidate -jobs 4 || failed="$$failed $$candidate"; \
	done; \
	tclsh study/input_stage/run.tcl $(PLAIN_STD) tt ss ss_cold -jobs 3 -set ip=20u || failed="$$failed plain_std"; \
	tclsh study/input_stage/run.tcl core -cell designs/ota_degen/ota_degen_core.spice -roles benches/core_roles.tcl \
	    -jobs 4 || failed="$$failed core"; \
	tclsh study/input_stage/run.tcl core -cell $(BEFORE) -roles benches/core_roles.tcl -jobs 4 \
	    -set ip=2.5u -set ref_w=10 -set ref_l=2 -set ref_nf=5 || failed="$$failed core_before"; \
	if [ -n "$$failed" ]; then echo "study: points failed for$$failed"; exit 1; fi

# Degeneration candidates tuned for 80, 100 and 121 uS at the input stage study's
# points and at tt, -40 C and 100 C, and the four-device native string at two
# more widths and with its bias following the poly's temperature law
TUNING := baseline native native_pair native_six poly array
TUNING_POINTS := tt ss ff ss_cold ff_hot ss_rlow tt_rhigh ss_rhigh ff_rhigh tt_cold tt_hot
TUNE := tclsh study/input_stage/run.tcl study/tuning/tune.sp $(TUNING_POINTS) -cell study/tuning/core.spice \
	-roles study/tuning/roles.tcl -jobs 4

tuning:
	rm -rf build/study/tuning
	failed=""; \
	for candidate in $(TUNING); do \
	    $(TUNE) -cell study/tuning/$$candidate.spice || failed="$$failed $$candidate"; \
	done; \
	for width in 1.5 2.1; do \
	    $(TUNE) -cell study/tuning/native.spice -set native_w=$$width || failed="$$failed native_w$$width"; \
	done; \
	$(TUNE) -cell study/tuning/native.spice -set bias_law=1 || failed="$$failed native_bias_law"; \
	tclsh study/tuning/summary.tcl build/study/tuning/*/results.csv || failed="$$failed summary"; \
	if [ -n "$$failed" ]; then echo "tuning: points failed for$$failed"; exit 1; fi

$(REUSE_STD): study/input_stage/reuse.sp
	@mkdir -p $(@D)
	sed -e '1s/.*/complementary current-reuse input stage, pfet_01v8 (made by make from reuse.sp)/' \
	    -e 's/pfet_01v8_lvt/pfet_01v8/g' $< > $@

$(PLAIN_STD): study/input_stage/plain.sp
	@mkdir -p $(@D)
	sed -e '1s/.*/plain MOS-degenerated nfet_01v8 pair (made by make from plain.sp)/' \
	    -e 's/nfet_01v8_lvt/nfet_01v8/g' $< > $@

# Square-law constants of nfet_01v8 and pfet_01v8 for the sizer's first pass. CI
# rebuilds them under build/ and signoff's rebuilt check holds the committed copy to it.
squarelaw:
	tclsh tables/sky130/fit_squarelaw.tcl

build/tables/sky130/squarelaw.csv: tables/sky130/fit_squarelaw.tcl tcl/faradsizer/lawfit.tcl tcl/faradsizer/ngspice.tcl
	tclsh tables/sky130/fit_squarelaw.tcl -out $@ -runs build/tables/squarelaw_rebuilt

# gm/ID and gm/gds tables of nfet_01v8, pfet_01v8 and the string's nfet_03v3_nvt at tt,
# ss and ff for the sizer's second pass, rebuilt under build/ in the same way. One run
# writes all nine.
tables:
	tclsh tables/sky130/sweep.tcl

$(TABLES) &: tables/sky130/sweep.tcl tcl/faradsizer/ngspice.tcl
	tclsh tables/sky130/sweep.tcl -out build/tables/sky130 -runs build/tables/sweep_rebuilt

clean:
	rm -rf build

# The HD3 bench in its long form, two settling and four measured periods of 4096
# points each
$(HD3_LONG): benches/core_hd3.sp
	@mkdir -p $(@D)
	sed -e '1s/.*/ota_degen_core: HD3 at 100 mV peak differential and 100 kHz, Gm tuned to 100 uS, long form (made by make from core_hd3.sp)/' \
	    -e 's/^let settle = 1$$/let settle = 2/' -e 's/^let periods = 1$$/let periods = 4/' -e 's/^let points = 128$$/let points = 4096/' $< > $@
	test $$(grep -cE '^let (settle = 2|periods = 4|points = 4096)$$' $@) = 3

# The long form beside the short one that signoff runs, on the schematic at tt, ss
# and ff and on the extracted netlist at tt and ss
hd3long: $(HD3_LONG) $(CORE_GDS)
	signoff sim signoff/ota_degen.toml core_hd3 core_hd3_long --schematic -j $$(nproc) --out build/hd3long/schematic
	signoff sim signoff/ota_degen.toml core_hd3 core_hd3_long --corner tt,ss -j $$(nproc) --out build/hd3long/extracted
	tclsh study/hd3long/compare.tcl build/hd3long/schematic
	tclsh study/hd3long/compare.tcl build/hd3long/extracted

# The short KLU benches without their .option klu line, so on ngspice's default
# solver (Sparse). The recipe fails unless that one line is all that went.
build/sparse/%_sparse.sp: benches/%.sp
	@mkdir -p $(@D)
	sed -e '1s/$$/, default solver (made by make from $(<F) without its .option klu line)/' \
	    -e '/^\.option klu /d' $< > $@.new
	test $$(grep -c '^\.option klu ' $<) = 1
	test "$$(diff <(sed 1d $<) <(sed 1d $@.new) | grep '^[<>]')" = "$$(grep '^\.option klu ' $< | sed 's/^/< /')"
	! sed 1d $@.new | grep -Eiq '^[^*]*\<klu\>'
	mv $@.new $@

# Each short KLU bench beside its Sparse form, once at tt on the extracted netlist,
# and the figures of the two held together. CROSSCHECK=core_hd3 narrows it.
# mismatch_core runs two samples because signoff sim refuses --samples 1.
CROSSCHECK ?= $(SHORT_KLU)

crosscheck: $(CORE_GDS) $(SPARSE)
	rm -rf build/crosscheck
	failed=""; \
	nominal="$(filter-out mismatch_core,$(CROSSCHECK))"; \
	if [ -n "$$nominal" ]; then \
	    signoff sim signoff/ota_degen.toml $$(for bench in $$nominal; do echo $$bench $${bench}_sparse; done) \
	        --corner tt -j $$(nproc) --out build/crosscheck/nominal || failed="$$failed nominal"; \
	fi; \
	if [ -n "$(filter mismatch_core,$(CROSSCHECK))" ]; then \
	    signoff sim signoff/ota_degen.toml mismatch_core mismatch_core_sparse --corner tt --samples 2 --seed 1 \
	        -j $$(nproc) --out build/crosscheck/samples || failed="$$failed samples"; \
	fi; \
	tclsh benches/crosscheck.tcl -benches "$(CROSSCHECK)" build/crosscheck/nominal build/crosscheck/samples || failed="$$failed compare"; \
	if [ -n "$$failed" ]; then echo "crosscheck: failed in$$failed"; exit 1; fi
