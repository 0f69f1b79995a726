# Flow: layout, tests and sign-off
# `make` draws and signs off the quantizer; `make test` runs the tool's
# tests. Everything generated lands in build/. PDK_ROOT names the
# directory of the sky130A kit; the layout rule stops with a message when
# it is not set, rather than look for the kit in one machine's place.
SHELL    := /bin/bash
MAGICRC   = $(if $(PDK_ROOT),$(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc,$(error \
              PDK_ROOT is not set: it names the directory that holds sky130A))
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
