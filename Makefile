# forgedelay

TCLSH ?= tclsh
FORGEDELAY = $(TCLSH) bin/forgedelay

.PHONY: all lib test unit signoff netlists publish report clean

all: lib

lib:
	$(FORGEDELAY) all

test: lib unit signoff

unit:
	$(TCLSH) tests/all.tcl

signoff:
	signoff run signoff/forgedelay.toml

netlists:
	$(FORGEDELAY) netlist

publish: lib
	$(FORGEDELAY) publish

clean:
	rm -rf build

report:
	$(FORGEDELAY) report
