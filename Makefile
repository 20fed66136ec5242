# =============================================================================
# Makefile  Benches, tests and sign-off of the LNA
# =============================================================================

CONFIG  = signoff/lna.toml
CONFIGS = $(wildcard signoff/*.toml)
GDS     = build/gds/lna_core.gds
ROUTES  = build/gds/lna_core_routes.toml
EXTRACTED = build/extract/lna_core.spice
LOGIC   = build/logic
BENCHES = sparam noise bias_hold ip3 power function sparam_both bias_loop startup
CORNER  = tt

# crossing corners, outside CI
CROSSINGS         = crossings/lna.toml
CROSSING_CORNERS  = slow_cold_high fast_hot_low fast_slow_passives slow_fast_passives mim_high mim_low
CROSSING_BENCHES  = sparam noise bias_hold power function sparam_both bias_loop startup

# datasheet curves and Touchstone files, outside CI
CURVES         = build/curves
CURVES_CONFIG  = benches/curves.toml
CURVE_CORNERS  = tt,slow_cold,slow_hot,fast_cold
IP3_POWERS     = -40,-35,-30,-25,-20
TOUCHSTONE     = build/touchstone
CIRCUIT        = $(wildcard circuit/*.sp) benches/supply.inc benches/mode_hg.inc

# vss bond sweep, outside CI
GROUND         = build/ground
GROUND_CORNERS = tt slow_cold slow_hot fast_cold
GROUND_SHARED  = 0,0.05,0.1,0.2

# blocker sweep of the design beside a plain mirror, outside CI
BLOCKER         = build/blocker
BLOCKER_CORNERS = tt,slow_cold,slow_hot,fast_cold
BLOCKER_GHZ     = 1.92,1.95,1.98
BLOCKER_DBM     = -35,-30,-25,-20,-15
BLOCKER_AT_ONCE = 4

.PHONY: all layout logic netlist plot typical benches test signoff crossings curves touchstone txsweep ground blocker pending clean

all: test signoff

# drawn core, never committed
layout: $(GDS) $(EXTRACTED)

$(GDS) $(ROUTES) &: layout/lna_core.py
	python3 layout/lna_core.py --out $(GDS) --routes $(ROUTES)

$(EXTRACTED): $(GDS) $(ROUTES) layout/extract.py layout/esd_trace.py layout/magic.toml $(wildcard circuit/*.sp)
	python3 layout/extract.py --gds $(GDS) --routes $(ROUTES) --out $@

# mode decoder through the stock OpenROAD flow, never committed
logic: $(LOGIC)/lna_ctrl.sp

$(LOGIC)/lna_ctrl.sp: rtl/lna_ctrl.sv $(wildcard flow/*)
	bash flow/run.sh $(LOGIC)

# The committed decoder netlist is checked against the built one at sign-off,
# so copy it after every change of the RTL or the flow.
netlist: logic
	cp $(LOGIC)/lna_ctrl.sp circuit/lna_ctrl.sp

plot: $(GDS)
	python3 layout/plot.py $(GDS) doc/lna_core.png

# whole circuit at one corner
typical: layout
	signoff sim $(CONFIG) function --corner $(CORNER)

benches: layout
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

test:
	python3 -m pytest -q tests

# every configuration in signoff/, limits files aside
signoff: layout logic
	@status=0; \
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

# Every run gets its own folder, so that two makes with different corners can
# run side by side. A failed row does not stop the sweep.
crossings: layout
	@status=0; \
	for corner in $(CROSSING_CORNERS); do \
		for bench in $(CROSSING_BENCHES); do \
			signoff sim $(CROSSINGS) $$bench --corner $$corner --out build/crossings/$$corner/$$bench || status=1; \
		done; \
	done; \
	exit $$status

# -----------------------------------------------------------------------------
# Datasheet curves
# -----------------------------------------------------------------------------
# Each run folder gets one signoff sim on two cores, and make must not be run
# with -j here, to stay within two. The record written after a good run names
# the configuration and bench for the plot captions, and is the make target.

define simulate
	signoff sim $(1) $(2) --corner $(3) --samples 0 -j 2 --out $(@D) $(4)
	printf 'config = %s\nbench  = %s\n' $(1) $(2) > $@
endef

$(CURVES)/sparam/sim.txt: $(GDS) $(CONFIG) benches/sparam.sp $(CIRCUIT)
	$(call simulate,$(CONFIG),sparam,$(CURVE_CORNERS))

$(CURVES)/noise_wide/sim.txt: $(GDS) $(CURVES_CONFIG) benches/noise_wide.sp $(CIRCUIT)
	$(call simulate,$(CURVES_CONFIG),noise_wide,$(CURVE_CORNERS))

# IIP3 is judged on the schematic core, so this sweep needs no layout
$(CURVES)/ip3_sweep/sim.txt: $(CURVES_CONFIG) benches/ip3.sp benches/wire_loads.inc benches/schematic.sh benches/ip3_schematic.sh benches/ip3_sweep.sh $(CIRCUIT)
	$(call simulate,$(CURVES_CONFIG),ip3_sweep,tt,--at pin=$(IP3_POWERS))

curves: $(CURVES)/sparam/sim.txt $(CURVES)/noise_wide/sim.txt $(CURVES)/ip3_sweep/sim.txt
	python3 datasheet/curves.py --runs $(CURVES) --out doc

touchstone: $(CURVES)/sparam/sim.txt $(CURVES)/noise_wide/sim.txt
	python3 datasheet/touchstone.py --sparam $(CURVES)/sparam --noise $(CURVES)/noise_wide --out $(TOUCHSTONE)

# The model under the TX tone beside the design's rows of the blocker sweep,
# outside CI. The model bench runs once a corner on the schematic core, and
# REUSE=1 reads those runs from build/txsweep again.
txsweep:
	python3 -m model.txsweep --config $(CONFIG) --runs build/txsweep --table datasheet/blocker_sweep.txt \
		--out model/tx_sweep.txt $(if $(REUSE),--reuse)

# vss bond sweep at every corner and shared inductance, outside CI. A failed
# corner does not stop the others, and the collector then names the gap
# (PARTIAL=1 records it in datasheet/ground_sweep.txt instead of failing).
ground: layout
	@status=0; \
	for corner in $(GROUND_CORNERS); do \
		signoff sim $(CURVES_CONFIG) ground_sweep --corner $$corner --samples 0 --at lshared=$(GROUND_SHARED) -j 4 --out $(GROUND)/$$corner || status=1; \
	done; \
	python3 datasheet/ground.py --runs $(GROUND) --corners $(GROUND_CORNERS) --shared $(GROUND_SHARED) \
		--out datasheet/ground_sweep.txt --plot doc/ground_sweep.png $(if $(PARTIAL),--partial) || status=1; \
	exit $$status

# The blocker and ip3 benches on the schematic core, for the design and for
# a copy with R1 and R2 shorted (benches/plain_mirror.patch) whose Iref is
# searched at tt for the design's quiescent current. Failed runs stay in the
# table, and make fails after writing it unless PARTIAL=1. REUSE=1 reads the
# run folders in $(BLOCKER) again and simulates nothing.
blocker:
	python3 datasheet/blocker.py --runs $(BLOCKER) --corners $(BLOCKER_CORNERS) \
		--tx-ghz $(BLOCKER_GHZ) --tx-dbm=$(BLOCKER_DBM) --at-once $(BLOCKER_AT_ONCE) \
		--out datasheet/blocker_sweep.txt --plot doc/blocker_sweep.png \
		$(if $(REUSE),--reuse) $(if $(PARTIAL),--partial)

pending:
	@cat signoff/pending

clean:
	rm -rf build spec .pytest_cache
