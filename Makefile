JOBS ?= $(shell nproc)

.PHONY: all setup kernel check test run proof bench clean

all: kernel

setup:
	scripts/setup

# a build folder configured for another copy of the tree (a moved checkout,
# or a copy that signoff makes for a planted fault) is configured afresh
kernel:
	@if [ -f build/kernel/CMakeCache.txt ] && ! grep -qx 'CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)/kernel' build/kernel/CMakeCache.txt; then rm -rf build/kernel; fi
	cmake -S kernel -B build/kernel -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build build/kernel -j $(JOBS)

check: kernel
	tclsh tests/all.tcl

test: setup kernel
	scripts/test

run: setup kernel
	tclsh bin/extract.tcl -stack stacks/uniform15.stack -geometry tests/cases/proof/heldout/uniform15/cell_three.geom -spice build/cell_three/substrate_uniform15.spice

proof: kernel
	tclsh proof/run_set.tcl -set heldout
	tclsh proof/run_set.tcl -set tuning

# cores of each two-core slot, and the cores of the wide exact series (none to skip it)
BENCH_SLOTS ?= 0,1
BENCH_WIDE ?= 0-$(shell expr $(shell nproc) - 1)

bench: setup kernel
	tclsh scripts/bench.tcl -slots "$(BENCH_SLOTS)" -wide "$(BENCH_WIDE)"

clean:
	rm -rf build
