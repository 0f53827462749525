# ==============================================================================
# Makefile    tests, testbenches, trim search and sign-off of the doubler
# ==============================================================================
SIGNOFF  ?= signoff
CONFIG   := signoff/doubler.toml
CORNER   ?= tt
TRIM_AT  := --at temp=27 --at vdd=1.2

.PHONY: test unit doubler bench trim trim-all lock clean

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test:
	tclsh tests/all.tcl

unit:
	tclsh tests/run.tcl

lock:
	$(SIGNOFF) lock

# ------------------------------------------------------------------------------
# Design runs
# ------------------------------------------------------------------------------
doubler:
	$(SIGNOFF) sim $(CONFIG) doubler --corner $(CORNER)

bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Codes are found at 27 C and 1.2 V for each process and passive corner.
trim:
	$(SIGNOFF) sim $(CONFIG) trim --corner tt $(TRIM_AT)

trim-all: trim
	$(SIGNOFF) sim $(CONFIG) trim --corner slow_hot $(TRIM_AT)
	$(SIGNOFF) sim $(CONFIG) trim --corner fast_cold $(TRIM_AT)

clean:
	rm -rf build
