# drtia: set-up, tests and the long jobs. The EDA tools (ngspice, magic,
# netgen, klayout, openvaf, xschem) and $PDK_ROOT come with the machine image.
SHELL := /bin/bash
DEBS  := tcllib gnuplot-nox patch git
SUDO  := $(shell [ "$$(id -u)" = 0 ] || echo sudo)
J     ?= $(shell nproc 2>/dev/null || echo 2)

.PHONY: setup test hand check check-rx check-full check-rc check-rx-rc signoff faults bench mc mc500 views evm cpd clean

# Install the Debian packages the project uses (idempotent).
setup:
	@missing=""; for p in $(DEBS); do dpkg -s $$p >/dev/null 2>&1 || missing="$$missing $$p"; done; \
	if [ -n "$$missing" ]; then \
	  echo "installing:$$missing"; \
	  $(SUDO) apt-get update -qq && $(SUDO) DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; \
	else echo "setup: Debian packages present ($(DEBS))"; fi
	@for t in tclsh ngspice magic netgen klayout openvaf xschem openroad; do \
	  command -v $$t >/dev/null || echo "setup: warning: $$t not on PATH (machine image)"; done
	@[ -d "$$PDK_ROOT/sky130A" ] || echo "setup: warning: \$$PDK_ROOT/sky130A not found"

# Every test suite, including the short spec check and the planted faults
# (tests/faults.test, last).
test:
	DRTIA_JOBS=$(J) tclsh tests/all.tcl

hand:
	./drtia hand -cpd 0.45p -zt 60:76:4

# Spec check, short form (what CI runs) and full form.
check:
	./drtia check -short -j $(J)

# The receiver chain's blocks (phase 2), short form.
check-rx:
	./drtia check -block vga -short -j $(J)
	./drtia check -block driver -short -j $(J)
	./drtia check -block rx -short -j $(J)

check-full:
	./drtia check -points typ,slow,fast,cold,hot -j $(J)

# The planted faults (tests/faults/), each in a copy of the project under
# build/faults/, judged by the check its header names (tests/harness.tcl).
faults:
	DRTIA_JOBS=$(J) tclsh tests/harness.tcl

check-rc:
	./drtia layout && ./drtia drc && ./drtia lvs && ./drtia pex && ./drtia check -view c -j $(J) && ./drtia check -view rc -j $(J)

# The receiver top laid out whole and its chain's table on its R+C
# extraction (typ, slow, fast, short form), then docs/margins-rx.md
check-rx-rc:
	./drtia layout -block rx && ./drtia drc -block rx && ./drtia lvs -block rx && ./drtia pex -block rx
	./drtia check -block rx -short -j $(J)
	./drtia check -block rx -view rc -short -j $(J)
	./drtia margins -block rx -short

# Sign-off: every spec row over the corner matrix (lib/drtia/corner.tcl) on
# the schematic and on the extracted views (R+C, and C only for the margins
# report docs/margins.md), and every phase-2 row (VGA, driver, chain) over
# the same matrix on the schematic; the failures are written to the
# not-yet-met list spec/unmet.md, and the target fails while it holds one.
# A check that ends with failing rows exits 1 and the sign-off goes on (its
# rows go to the list); any other status stops it. A check that crashed or
# was killed leaves its run marked as started, and drtia unmet -write then
# refuses to write the list (so does a missing run or a bench not measured).
CHECKED = || [ $$? -eq 1 ]
signoff:
	./drtia check -points all -j $(J) $(CHECKED)
	./drtia check -block vga -points all -j $(J) $(CHECKED)
	./drtia check -block driver -points all -j $(J) $(CHECKED)
	./drtia check -block rx -points all -j $(J) $(CHECKED)
	./drtia layout && ./drtia drc && ./drtia lvs && ./drtia pex
	./drtia check -points all -view rc -j $(J) $(CHECKED)
	./drtia check -points all -view c -j $(J) $(CHECKED)
	./drtia layout -block rx && ./drtia drc -block rx && ./drtia lvs -block rx && ./drtia pex -block rx
	./drtia check -block rx -points all -view rc -j $(J) $(CHECKED)
	./drtia unmet -write

mc:
	./drtia mc -n 40 -seed 7 -vdd 1.62 -corner ss -j $(J)
	./drtia mc -block rx -n 40 -seed 7 -vdd 1.62 -corner ss -j $(J)

mc500:
	./drtia mc -n 500 -seed 7 -vdd 1.62 -corner ss -j $(J)

# The views and datasheets of the core and of the receiver chain
# (drtia views -block core|rx for one of them).
views:
	./drtia views -j $(J)

# The receiver as a user sees it (issue 14): 64-QAM EVM over the optical
# range at typ, slow, fast with each level's average photocurrent, and the
# photodiode-capacitance sweeps of the core and the chain with 150 fF of
# pad and ESD capacitance per pin (they fail while the table does not hold
# over the whole swept range: spec/unmet.md, cpd-sweep).
evm:
	./drtia evm -dc -doc -j $(J)

cpd:
	st=0; ./drtia check -cpd 0.2p:1p:0.1p -cpad 150f -short -doc -j $(J) || st=1; \
	./drtia check -block rx -cpd 0.2p:1p:0.1p -cpad 150f -short -doc -j $(J) || st=1; exit $$st

bench:
	./drtia benchmark -check -mc -j $(J)

clean:
	rm -rf build
