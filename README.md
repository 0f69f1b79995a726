# sucsize

sucsize is a gm/ID sizing tool in Tcl for SKY130. It turns the requirements
of an IF-sampling bandpass delta-sigma loop (noise-transfer zeros at fs/4) into
transistor sizes, and it is proved on one real block: a clocked quantizer for
a 200 MHz fs/4 bandpass loop, drawn whole in Magic Tcl, clean in DRC and LVS,
and judged after parasitic extraction over seven corners and 40 mismatch
samples against a locked specification (signoff/quantizer.limits.toml).

## Two commands

    make         # draw the quantizer (build/layout/quantizer.gds) and sign it off
    make test    # build the tables if needed, then the tool's tests; ends
                 # with a line 'N passed, N failed'

CI (`.ci/run`) installs what it uses, builds the characterisation tables from
source (`make tables`), runs `make test`, builds the layout from source, runs `signoff run signoff/quantizer.toml` whole, prints
signoff/pending, each stage's core-seconds, each bench's runs and the
two-core bound of the budget (`.ci/times`; doc/budget.md says what each part
costs).

## Sign-off

`signoff` is a tool this project needs: it is installed on the machine (not
part of this repository) and judges DRC, LVS, extraction and every row of the
specification on the extracted netlist. Its last line is the verdict, and
only a last line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, signoff/pending, which names
what is not built or not met yet, a row each, with its reason.

## What is here

| path | what |
|---|---|
| designs/quantizer/quantizer.spice | schematic of the quantizer (first cut, sized in doc/sizing.md) |
| layout/quantizer.tcl, layout/lib.tcl | the Magic Tcl layout generator; it reads the sizes from the schematic |
| benches/cycle.sp, benches/track.sp | ngspice benches that signoff runs on the extracted netlist |
| signoff/quantizer.toml | sign-off configuration; includes the locked specification |
| bin/sucsize, lib/sucsize/ | the tool: characterisation tables of the four MOS devices, passive tables and mismatch coefficients (`sucsize characterise`), the interpolating lookup (`sucsize lookup`), table plots (`sucsize plot`; all in doc/tables.md) and the track-and-hold bound of the thesis *Undersampling bandpass modulator architectures*, section 5.2 |
| tests/ | tcltest files; `tests/all.tcl` runs them all; tests/cases/ holds test inputs written here |
| doc/ | datasheet (quantizer.md), tables (tables.md), sizing notes (sizing.md), layout notes (layout.md), sign-off budget (budget.md), design-review table (design_review.rst) |

## Dependencies

All on the machine or from Debian: ngspice 45, Magic 8.3, netgen, the sky130A
kit under $PDK_ROOT, tclsh 8.6 with tcllib, GNU make, GNU time, GNU awk or
mawk and coreutils' stat (for `.ci/times`), `signoff`, python3 (its
standard tomllib reads the specification) and gnuplot
(Debian gnuplot-nox, the table plots). `.ci/run` installs the Debian
packages that are missing (tcl, tcllib, time, make, python3, gnuplot-nox)
and stops with a message when a machine tool or the kit is missing.

    make tables                                     # 60 MOS sets, passives, mismatch
    bin/sucsize characterise -set nfet_01v8 tt 27   # one set
    bin/sucsize lookup nfet_01v8 gmid -corner tt -temp 27 -w 1 -L 0.35 -vgs 0.8 -vds 0.9 -vsb 0
    bin/sucsize lookup vgs nfet_01v8 -gmid 12 -corner tt -temp 27 -w 1 -L 0.5 -vds 0.6 -vsb 0
    bin/sucsize plot                                # gm/ID, gm/gds, fT PNGs in build/plots
    make bench-tables                               # the 60 sets again, timed
    bin/sucsize trackhold --thesis                  # thesis section 5.2 example
    bin/sucsize trackhold -f 2e9 -c 150e-15 -theta 20
    bin/sucsize trackhold --fmax -bw 1e9 -theta 20  # highest input frequency
