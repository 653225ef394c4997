# farad-sizer: sizer, netlists, layouts and sign-off of the blocks it sizes

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PYTHON_EXE

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_GDS := build/ota_degen_core/ota_degen_core.gds
STUDY := plain fvf reuse

.PHONY: all build deps layout test signoff study clean

all: build signoff

build: deps layout

deps:
	@tools/deps

layout: $(CORE_GDS)

$(CORE_GDS): layout/ota_degen_core.tcl layout/devices.tcl layout/centroid.tcl layout/guard.tcl layout/route.tcl
	@mkdir -p $(@D)
	$(MAGIC) layout/ota_degen_core.tcl </dev/null > build/ota_degen_core/magic.log 2>&1 || { tail -n 30 build/ota_degen_core/magic.log; exit 1; }
	@test -s $@ || { echo "layout: $@ was not written"; exit 1; }

test: deps layout
	tclsh tests/all.tcl

signoff:
	signoff run signoff/ota_degen.toml

study:
	for candidate in $(STUDY); do tclsh study/input_stage/run.tcl $$candidate -jobs $$(nproc); done

clean:
	rm -rf build
