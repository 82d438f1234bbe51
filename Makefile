# fetsize: make (tools, then tune + sign-off + views of the release cells),
# make test (the CI suite), make help (the command line's usage). CELL= and
# BLOCK= pick one.
RELEASE := fe_dcoen_1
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
