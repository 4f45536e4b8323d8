# forgedelay

TCLSH ?= tclsh
FORGEDELAY = $(TCLSH) bin/forgedelay

.PHONY: all lib test unit checks signoff netlists publish report benchmark clean

all: lib

lib:
	$(FORGEDELAY) all

test: lib unit checks signoff

unit:
	$(TCLSH) tests/all.tcl

checks:
	$(FORGEDELAY) leakage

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

# Every deck afresh on 2 workers pinned to 2 cores, the figure of the performance goal
benchmark:
	rm -rf build/benchmark
	taskset -c 0,1 $(FORGEDELAY) all -workers 2 -out build/benchmark -cache build/benchmark/cache
	$(FORGEDELAY) benchmark -out build/benchmark
