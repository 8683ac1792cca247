ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: necmix needs the ihp-sg13g2 kit under it)
endif
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
# the kit's ngspice start-up file (PSP103 models through OSDI), copied beside each own deck
export NECMIX_SPICEINIT := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit
# ngspice ignores OMP_NUM_THREADS and starts two threads unless its start-up file says
# 'set num_threads=1', which every run folder's copy does (necmix/ngspice.py, [spice] init)
export OMP_NUM_THREADS := 1

PYTHON ?= python3
VENV := .venv
KLAYOUT := klayout -zz
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc
BENCHES := conv twotone
CELLS := $(shell $(PYTHON) -m necmix.testcells --list)
RINGED := $(shell $(PYTHON) -m necmix.testcells --ringed)
# nproc alone would read the OMP_NUM_THREADS=1 exported above
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

.PHONY: mixer test netlists layouts checks signoff sizing crossings venv check-env clean
# a recipe that fails leaves no file that a later make would take as built
.DELETE_ON_ERROR:

mixer: signoff

check-env:
	@test -d "$(PDK_ROOT)/$(PDK)" || { echo "kit $(PDK) not found under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@for t in klayout ngspice magic netgen signoff xschem; do \
	  command -v $$t >/dev/null || { echo "missing tool: $$t"; exit 1; }; done
	@mkdir -p "$(HOME)/.xschem"   # xschem needs it when HOME is empty

venv: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# NETLISTS
# Every view is a file with its sources as prerequisites, so that make checks, the sign-off and a
# second make build nothing twice.
CORE_NETLIST := build/spice/qmixer.spice
CORE_OP := build/spice/qmixer_op.json
DP_BIAS := build/benches/dp_core.spice
DECKS := $(BENCHES:%=build/benches/%.spice)
CELL_NETLISTS := $(CELLS:%=build/cells/%.spice)
PASSIVE_UNITS := build/benches/passive_units.spice

netlists: $(CORE_NETLIST) $(CORE_OP) $(DP_BIAS) $(DECKS) $(CELL_NETLISTS) $(PASSIVE_UNITS)

# the core as a subcircuit; xschem exits 0 on a missing symbol
$(CORE_NETLIST): xschem/qmixer.sch xschem/qmixer.sym xschem/xschemrc | check-env
	@mkdir -p build/spice
	$(XSCHEM) --tcl 'set top_is_subckt 1' -o build/spice -N qmixer.spice xschem/qmixer.sch
	@test -s $@ && ! grep -H 'IS MISSING' $@

# the core's operating state at tt under its LO (the crossover and the cycle mean), which gives
# the test cells' port currents and the dp bench's bias
$(CORE_OP) $(DP_BIAS) &: $(CORE_NETLIST) xschem/drive.toml necmix/coreop.py necmix/ngspice.py necmix/netlist.py necmix/drive.py | check-env
	@mkdir -p build/spice build/benches
	$(PYTHON) -m necmix.coreop --core $(CORE_NETLIST) --drive xschem/drive.toml --out $(CORE_OP) --dp $(DP_BIAS) \
	  --run build/op

# each testbench through xschem and the substitution of its tokens
build/benches/%.spice: xschem/tb_%.sch xschem/drive.toml necmix/decks.py necmix/drive.py | check-env
	@mkdir -p build/xschem build/benches
	$(XSCHEM) -o build/xschem -N tb_$*.spice xschem/tb_$*.sch
	$(PYTHON) -m necmix.decks --form signoff --drive xschem/drive.toml build/xschem/tb_$*.spice $@

# the passive cells' schematics again under other names: the rload and cap benches take each value
# against them too
$(CELL_NETLISTS) $(PASSIVE_UNITS) &: cells/sizes.toml $(CORE_NETLIST) necmix/testcells.py necmix/netlist.py necmix/passives.py necmix/patterns.py necmix/pcells.py
	$(PYTHON) -m necmix.testcells --out build/cells --units $(PASSIVE_UNITS)

layouts: netlists $(CELLS:%=build/gds/%.gds)

# Every KLayout run gets its own TMPDIR, because the kit's PCell library loads through one
# fixed file in the temporary folder and runs that start together race on it.
build/gds/%.gds: build/cells/%.spice $(CORE_NETLIST) $(CORE_OP) cells/sizes.toml $(wildcard necmix/*.py necmix/primitives/*.py)
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT) -r necmix/build.py -rd cell=$* -rd out=$@; \
	 status=$$?; rm -rf "$$tmp"; exit $$status

# the test cells' schematics stay for signoff runs by hand
.SECONDARY:

# OWN LAYOUT CHECKS
# Every built cell gets the LU.b and wide-metal checks, and each cell that declares a ring the
# ring check. An exit 1 passes only where signoff/pending lists it as necmix:checks:CHECK:CELL;
# an exit 2 (an input the check cannot read) always fails.
CHECK_SOURCES := necmix/checks/layout.py necmix/tech.py
checks: $(CELLS:%=build/checks/%.latchup) $(CELLS:%=build/checks/%.wide_metal) $(RINGED:%=build/checks/%.guard_ring)

OWN_CHECK = mkdir -p build/checks; tmp=$$(mktemp -d); \
  TMPDIR=$$tmp $(KLAYOUT) -r necmix/checks/$(1).py -rd gds=$< > $@.run 2>&1; status=$$?; rm -rf "$$tmp"; \
  grep -v ' violation: ' $@.run | sed 's/^/$*: /'; \
  if [ $$status -eq 1 ] && grep -q '^necmix:checks:$(1):$* ' signoff/pending; then \
    echo "$(1) $*: fails as signoff/pending lists"; status=0; fi; \
  test $$status -eq 0 && mv $@.run $@

build/checks/%.guard_ring: build/gds/%.gds necmix/checks/guard_ring.py $(CHECK_SOURCES)
	@$(call OWN_CHECK,guard_ring)
build/checks/%.latchup: build/gds/%.gds necmix/checks/latchup.py $(CHECK_SOURCES)
	@$(call OWN_CHECK,latchup)
build/checks/%.wide_metal: build/gds/%.gds necmix/checks/wide_metal.py $(CHECK_SOURCES)
	@$(call OWN_CHECK,wide_metal)

# The primitives' sign-off first, then the block's, each on every core; each prints its verdict
# as its last line, and make prints each one's wall time and core-minutes (user and system
# time of signoff and all it waited for). The benches' post scripts run as python3, so the
# venv comes first on PATH.
SIGNOFF_RUN = tmp=$$(mktemp -d); \
  TMPDIR=$$tmp /usr/bin/time -f '%e %U %S' -o build/signoff-$(1).time \
    signoff run -v -j $(JOBS) signoff/$(1).toml > build/signoff-$(1).txt 2>&1; \
  status=$$?; rm -rf "$$tmp"; cat build/signoff-$(1).txt; \
  awk -v name=$(1) -v code=$$status -v jobs=$(JOBS) 'END { printf "signoff %s: exit %d, %.0f s wall, %.1f core-minutes, -j %d\n", \
    name, code, $$1, ($$2 + $$3) / 60, jobs }' build/signoff-$(1).time; echo

signoff: venv layouts
	@mkdir -p build
	@export PATH="$(CURDIR)/$(VENV)/bin:$$PATH"; \
	 $(call SIGNOFF_RUN,primitives); r1=$$status; \
	 $(call SIGNOFF_RUN,qmixer); r2=$$status; \
	 echo "signoff exit codes: primitives $$r1, qmixer $$r2"; \
	 test $$r1 -eq 0 && test $$r2 -eq 0

# SIZING
# device curves, the pair's and quad's "rc" netlists for the layout loss, then the study
SIZING_JOBS ?= $(JOBS)
sizing: venv check-env build/gds/diffpair.gds build/gds/quad.gds
	$(VENV)/bin/python -m necmix.sizing.curves --out build/sizing -j $(SIZING_JOBS)
	tmp=$$(mktemp -d) && TMPDIR=$$tmp signoff extract signoff/primitives.toml diffpair quad; \
	 status=$$?; rm -rf "$$tmp"; exit $$status
	$(VENV)/bin/python -m necmix.sizing.size all --out build/sizing --jobs $(SIZING_JOBS)

# CROSSINGS
# The block's schematic and the primitive test cells at the six crossings of signoff/crossings.toml,
# never run by CI. It reads the layout loss that make sizing predicts at each crossing from
# doc/sizing_loss.csv, and a miss prints as a miss.
crossings: venv layouts
	@export PATH="$(CURDIR)/$(VENV)/bin:$$PATH"; tmp=$$(mktemp -d); \
	 TMPDIR=$$tmp $(VENV)/bin/python -m necmix.crossings -j $(JOBS); status=$$?; rm -rf "$$tmp"; exit $$status

test: venv check-env
	$(VENV)/bin/pytest -q -n $(JOBS) tests
	$(MAKE) -j$(JOBS) checks
	$(MAKE) mixer

clean:
	rm -rf build
