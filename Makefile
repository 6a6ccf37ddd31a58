# ------------------------------------------------------------------
# Makefile : PECFA simulation and sign-off targets
# ------------------------------------------------------------------

SIGNOFF  ?= signoff
JOBS     ?= $(shell nproc)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN     := signoff/pecfa.toml
PDK_ROOT ?= /opt/pdk

.PHONY: all sim test venv pytest rules rhigh-noise layout verify crossings mismatch records plots clean

all: sim

# Main benches at the typical corner
# Every bench runs even when an earlier one misses a row, and the target
# fails at the end if any of them did.
sim: layout
	@status=0; \
	$(SIGNOFF) sim $(MAIN) settle    --corner typical || status=1; \
	$(SIGNOFF) sim $(MAIN) loop      --corner typical --at vout=1.65 --at cload=2p || status=1; \
	$(SIGNOFF) sim $(MAIN) gain      --corner typical --at vout=1.65 || status=1; \
	$(SIGNOFF) sim $(MAIN) psrr      --corner typical || status=1; \
	$(SIGNOFF) sim $(MAIN) quiescent --corner typical || status=1; \
	$(SIGNOFF) sim $(MAIN) wake      --corner typical --at vout=1.65 || status=1; \
	exit $$status

# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------
# Every bench simulates the netlist extracted from this GDS.
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

# The kit's PCell library writes its preprocessed modules under a fixed
# name in the temporary folder and deletes them, so two layouts built at
# once (fault copies) race. Each build gets a folder of its own.
layout:
	@tmp=$$(mktemp -d); \
	TMPDIR=$$tmp klayout -zz -r layout/pecfa.py; status=$$?; \
	rm -rf $$tmp; exit $$status

# ------------------------------------------------------------------
# Python tests and layout rules
# ------------------------------------------------------------------
PYTHON_EXE ?= /opt/eda/bin/python3
VENV       := build/venv

# KLayout's Python with pytest and matplotlib beside it, for the tests
# and the datasheet plots
venv:
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install -q pytest matplotlib

pytest:
	@test -x $(VENV)/bin/python || { echo "pytest: no $(VENV), run make venv"; exit 1; }
	$(VENV)/bin/python -m pytest -q -p no:cacheprovider tests

# LU.b and wide-line space measured on the GDS
rules: layout
	$(PYTHON_EXE) layout/rules.py build/gds/pecfa.gds

# What CI runs: tests, rules, every configuration whole, then the open items
test: rhigh-noise layout pytest rules
	@status=0; \
	for config in $(CONFIGS); do \
		$(SIGNOFF) run -j $(JOBS) $$config || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# rhigh thermal noise against 4kTR, run outside signoff with the kit's models
rhigh-noise:
	mkdir -p build/rhigh_noise
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/rhigh_noise/
	cd build/rhigh_noise && PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 \
		ngspice -b ../../benches/rhigh_noise.sp > run.log 2>&1
	@awk '/^rhigh_noise_ratio = / { found = 1; ratio = $$3 } \
		END { if (!found) { print "rhigh-noise: no ratio in the log"; exit 1 } \
		      printf "rhigh_noise_ratio = %s\n", ratio; \
		      if (ratio < 0.9 || ratio > 1.1) { print "rhigh-noise: outside 10 % of 4kTR"; exit 1 } }' \
		build/rhigh_noise/run.log

# ------------------------------------------------------------------
# Verification outside CI
# ------------------------------------------------------------------
VERIFY   := verify/pecfa_verify.toml
CORNERS  := typical,slow,fast,slow_cold
XCORNERS := ff_hot_low,tt_wcs,tt_bcs,ss_hot_bcs,ff_cold_wcs
LEVELS   := vout=1.15,1.65,2.15

# Replica loop and reference kick at the sign-off corners
verify: layout
	@mkdir -p build/verify
	$(SIGNOFF) sim $(VERIFY) replica refkick --corner $(CORNERS) -j $(JOBS) \
		--out build/verify/runs | tee build/verify/verify.log

# Each block's shortest bench at the crossings of the ranges
crossings: layout
	@mkdir -p build/crossings
	@status=0; \
	$(SIGNOFF) sim $(VERIFY) quiescent standby settle psrr replica refkick --corner $(XCORNERS) \
		-j $(JOBS) --out build/crossings/short > build/crossings/short.log 2>&1 || status=1; \
	$(SIGNOFF) sim $(VERIFY) loop --corner $(XCORNERS) --at $(LEVELS) --at cload=1p,2p \
		-j $(JOBS) --out build/crossings/loop > build/crossings/loop.log 2>&1 || status=1; \
	$(SIGNOFF) sim $(VERIFY) gain wake --corner $(XCORNERS) --at $(LEVELS) \
		-j $(JOBS) --out build/crossings/levels > build/crossings/levels.log 2>&1 || status=1; \
	cat build/crossings/short.log build/crossings/loop.log build/crossings/levels.log; \
	exit $$status

# Settling and wake over 30 seeded mismatch samples
mismatch: layout
	@mkdir -p build/mismatch
	$(SIGNOFF) sim $(MAIN) settle --corner typical --samples 30 -j $(JOBS) \
		--out build/mismatch/settle | tee build/mismatch/settle.log
	$(SIGNOFF) sim $(MAIN) wake --corner typical --samples 30 --at $(LEVELS) -j $(JOBS) \
		--out build/mismatch/wake | tee build/mismatch/wake.log

# ------------------------------------------------------------------
# Model records and datasheet plots
# ------------------------------------------------------------------
# The model row is pending, so the exit status of the bench run is not
# used here; records fails by itself when a corner left no parameters.
records: layout
	@mkdir -p build/records
	-$(SIGNOFF) sim $(MAIN) model --corner $(CORNERS) -j 4 --out build/records/model \
		> build/records/model.log 2>&1
	python3 -m model.records build/records/model/spec/model doc/model_records.rst "make records"

# Datasheet curves from the last whole run of signoff/pecfa.toml
plots:
	@test -x $(VENV)/bin/python || { echo "plots: no $(VENV), run make venv"; exit 1; }
	$(VENV)/bin/python doc/plot_curves.py build/signoff/pecfa/spec doc
	$(VENV)/bin/python doc/plot_layout.py

clean:
	rm -rf build
