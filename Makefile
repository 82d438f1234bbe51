# fetsize: make (tools, then the library from the committed widths: every
# cell rebuilt, signed off, characterised, its views and the merged LEF and
# Liberty in build/lib/), make test (the CI suite), make tune (the width
# loop on every cell, or CELL=), make help (the command line's usage).
# every cell present (cells/<c>/<c>.tcl), by name: fe_dcoen_1, the trim
# ring's start gate, before fe_dcotrim4_1
RELEASE := $(sort $(foreach f,$(wildcard cells/*/*.tcl),$(if $(filter $(notdir $(f)),$(notdir $(patsubst %/,%,$(dir $(f)))).tcl),$(notdir $(patsubst %/,%,$(dir $(f)))))))
BLOCK   ?= dco64
FS      := tclsh tcl/main.tcl

.PHONY: all deps lib tune signoff views kitref block block-report test help study bench converge $(RELEASE)
all: deps lib

# a target for one cell wants CELL=
one = $(if $(CELL),,$(error make $@ needs CELL=<cell>, one of: $(RELEASE)))

deps:
	bash .ci/deps

# the loop on CELL=, or on every cell in turn
tune:
	$(if $(CELL),$(FS) tune -cell '$(CELL)',$(foreach c,$(RELEASE),$(FS) tune -cell $(c) &&) true)
# the build stage: every cell from source, its figures and views into build/lib/
lib:
	$(FS) lib
signoff:
	$(one)$(FS) signoff -cell '$(CELL)'
views:
	$(one)$(FS) views -cell '$(CELL)'
# the kit-built circuits beside a cell (cells/<cell>/<cell>.kitref.md):
# again only when the kit or a bench changes
kitref:
	$(one)$(FS) kitref -cell '$(CELL)'
block:
	$(FS) block -block '$(BLOCK)'
# the routed block's codes from its merged GDS (blocks/<block>/<block>.codes.md)
block-report:
	$(FS) blockreport -block '$(BLOCK)'
help:
	@$(FS) help

test:
	tclsh tests/run.tcl

# the tapering study of studies/nand4: the loop on its NAND4,
# the variants' sign-off, their figures and the report nand4.taper.md;
# STUDY='-loop 0' keeps the committed loop report
study:
	tclsh studies/nand4/run.tcl $(STUDY)

# the loop's batching against one session per candidate (a benchmark, not a
# test): prints the seconds and the ratios from one run
bench:
	tclsh tests/bench/batch.tcl

# each bench's step and window against a fifth of the step and a longer
# window (a benchmark, not a test): writes tests/bench/converge.md, which
# tests/00_format/08_converge.tcl holds the tech data to
converge:
	tclsh tests/bench/converge.tcl
