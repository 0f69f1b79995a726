# sucsize flow. `make` sizes, draws and signs off the quantizer; `make test`
# runs the tool's tests. Everything generated lands in build/.
SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TCLSH    ?= tclsh

.PHONY: all layout test signoff clean

all: layout signoff

layout: build/layout/quantizer.gds

build/layout/quantizer.gds: layout/quantizer.tcl layout/lib.tcl designs/quantizer/quantizer.spice
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/quantizer.tcl </dev/null > magic.log 2>&1 \
	  || { tail -n 30 magic.log; exit 1; }
	test -s $@

test:
	$(TCLSH) tests/all.tcl

signoff: layout
	signoff run signoff/quantizer.toml

clean:
	rm -rf build
