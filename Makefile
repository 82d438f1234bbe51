# fetsize: make (tools, then tune + sign-off + views of the release cells),
# make test (the CI suite), make help (the command line's usage). CELL= and
# BLOCK= pick one.
# every cell present (cells/<c>/<c>.tcl), by name: fe_dcoen_1, the trim
# ring's start gate, before fe_dcotrim4_1
RELEASE := $(sort $(foreach f,$(wildcard cells/*/*.tcl),$(if $(filter $(notdir $(f)),$(notdir $(patsubst %/,%,$(dir $(f)))).tcl),$(notdir $(patsubst %/,%,$(dir $(f)))))))
CELL    ?= fe_dcoen_1
BLOCK   ?= dcoen_ring
FS      := tclsh tcl/main.tcl

.PHONY: all deps tune signoff views block test help $(RELEASE)
all: deps
	$(foreach c,$(RELEASE),$(MAKE) tune signoff views CELL=$(c) &&) true

deps:
	bash .ci/deps

tune:
	$(FS) tune -cell '$(CELL)'
signoff:
	$(FS) signoff -cell '$(CELL)'
views:
	$(FS) views -cell '$(CELL)'
block:
	$(FS) block -block '$(BLOCK)'
help:
	@$(FS) help

test:
	tclsh tests/run.tcl
