TCLSH ?= tclsh
PYTHON_EXE ?= python3
LAKESIZER := $(TCLSH) bin/lakesizer
SPEC := designs/capsensor/spec.tcl
CORNERS := tt ss ff
TABLES := $(CORNERS:%=build/tables/%_27.tsv)
CROSSING_TABLES := build/tables/ff_85.tsv build/tables/ss_-40.tsv build/tables/ss_85.tsv
PELGROM := build/tables/pelgrom_tt.tsv
SIZES := build/capsensor/sizes.tcl
HEADROOM := build/capsensor/headroom.tsv
STATE := build/capsensor/comparator_state.tsv
SIZED := capsensor_comparator capsensor_buffer
DRAWN := capsensor_capacitors
CELLS := $(SIZED) $(DRAWN)
FRESH_SIZED := $(SIZED:%=build/views/cells/%.spice) $(SIZED:%=build/views/layout/%.tcl)
FRESH_DRAWN := $(DRAWN:%=build/views/cells/%.spice) $(DRAWN:%=build/views/layout/%.tcl)
FRESH := $(FRESH_SIZED) $(FRESH_DRAWN)
GDS := $(CELLS:%=build/layout/%.gds)
CONFIGS := signoff/capsensor.toml

# Every stage that runs ngspice or signoff takes at most JOBS cores
# (make JOBS=2 to share the machine). Nested makes of the faults inherit it.
JOBS ?= $(shell nproc)

.PHONY: all test unit tables pelgrom sizes headroom state sense split equations views fresh gds signoff check-sense check-met check-trim check-capacitors check-layout check-buffer pending benchmark clean
.DELETE_ON_ERROR:

all: tables equations sense split state signoff

# CHARACTERISATION
# Besides the sizing corners and the crossings, every process section of the
# kit's library gets a table at 27 C. The sections are read from the library
# when the rule runs, and a second make builds JOBS tables side by side with
# one single-threaded ngspice each.

tables:
	@sections="$$($(LAKESIZER) tables -sections 1)" && \
	$(MAKE) --no-print-directory -j$(JOBS) -Otarget $$(printf '%s\n' $(TABLES) $(CROSSING_TABLES) \
		$$(printf 'build/tables/%s_27.tsv ' $$sections) | sort -u)

build/tables/%_27.tsv: $(SPEC) lakesizer/tables.tcl lakesizer/spec.tcl
	$(LAKESIZER) tables -spec $(SPEC) -corner $* -temp 27 -out build/tables

# The crossings run at their own temperature
build/tables/ff_85.tsv: $(SPEC) lakesizer/tables.tcl lakesizer/spec.tcl
	$(LAKESIZER) tables -spec $(SPEC) -corner ff -temp 85 -out build/tables

build/tables/ss_-40.tsv: $(SPEC) lakesizer/tables.tcl lakesizer/spec.tcl
	$(LAKESIZER) tables -spec $(SPEC) -corner ss -temp -40 -out build/tables

build/tables/ss_85.tsv: $(SPEC) lakesizer/tables.tcl lakesizer/spec.tcl
	$(LAKESIZER) tables -spec $(SPEC) -corner ss -temp 85 -out build/tables

pelgrom: $(PELGROM)

$(PELGROM): $(SPEC) lakesizer/mismatch.tcl lakesizer/spec.tcl
	$(LAKESIZER) pelgrom -spec $(SPEC) -corner tt -out build/tables

# DIVIDER AND CAPACITOR UNITS
equations: build/capsensor/equations.tsv

# The effective C2 is centred at 490 fF, under the solved 500 fF, because the
# step rises faster at cap-low than it falls at cap-high. The trim beside C2,
# its margins and the steps at every SENSE charge point and passive corner
# are written to build/capsensor/trim.tsv, a second table beside equations.tsv.
#
# Extraction of the capacitor pair adds 4.186 fF beside every unit's model
# (the C1 coupling of 33.49 fF over eight units) and 13.9 fF more on SENSE
# (its straps, the trim's fringe and the switch drain), both from the
# capacitors bench at tt 1.0 V (signoff sim, commit of this change). make
# check-capacitors fails when a sign-off run no longer gives them.
FRINGE := 4.186e-15
WIRING := 13.9e-15
TRIM_ARGS := -spec $(SPEC) -parasitic 50e-15 -target 490e-15 -units "62.5 100 125" \
	-charges build/capsensor/sense_charge.tsv -config signoff/capsensor.toml -wiring $(WIRING) -fringe $(FRINGE)

build/capsensor/equations.tsv build/capsensor/trim.tsv &: $(SPEC) build/capsensor/sense_charge.tsv signoff/capsensor.limits.toml \
		signoff/capsensor.toml lakesizer/equations.tcl lakesizer/sense.tcl lakesizer/spec.tcl Makefile
	$(LAKESIZER) equations $(TRIM_ARGS) -out $@

# SIZING AND VIEWS
sizes: $(SIZES)

$(SIZES): $(TABLES) $(PELGROM) $(SPEC) lakesizer/size.tcl lakesizer/split.tcl
	$(LAKESIZER) size -spec $(SPEC) -tables build/tables -pelgrom $(PELGROM) -out $@

headroom: $(HEADROOM)

# The follower state at SENSE = 0 V and the trip point of every corner, from
# the tables, are written beside the margins
$(HEADROOM) $(STATE) &: $(SIZES) $(TABLES) $(CROSSING_TABLES) $(SPEC) lakesizer/headroom.tcl lakesizer/tables.tcl \
		lakesizer/sense.tcl
	$(LAKESIZER) headroom -spec $(SPEC) -sizes $(SIZES) -tables build/tables -out $(HEADROOM) -state $(STATE)

# The same state from an ngspice .op of the schematic at every corner
state: build/capsensor/comparator_state_op.tsv

build/capsensor/comparator_state_op.tsv: $(SIZES) lakesizer/state.tcl lakesizer/sense.tcl lakesizer/netlist.tcl
	$(LAKESIZER) state -sizes $(SIZES) -cell capsensor_comparator -jobs $(JOBS) -out $@

sense: build/capsensor/sense_charge.tsv

build/capsensor/sense_charge.tsv: $(SIZES) lakesizer/sense.tcl
	$(LAKESIZER) sense -sizes $(SIZES) -cell capsensor_comparator -jobs $(JOBS) -out $@

split: build/capsensor/offset_split.tsv

build/capsensor/offset_split.tsv: $(SIZES) $(SPEC) $(PELGROM) lakesizer/split.tcl
	$(LAKESIZER) split -sizes $(SIZES) -spec $(SPEC) -pelgrom $(PELGROM) -jobs $(JOBS) -out $@

# PREDICTION
PREDICTED := build/capsensor/predicted.tsv

.PHONY: predict
predict: $(PREDICTED)

$(PREDICTED) reports/capsensor_predicted.md &: $(SIZES) $(TABLES) $(PELGROM) $(SPEC) \
		build/capsensor/sense_charge.tsv lakesizer/predict.tcl lakesizer/headroom.tcl lakesizer/tables.tcl \
		lakesizer/split.tcl lakesizer/sense.tcl
	$(LAKESIZER) predict -spec $(SPEC) -sizes $(SIZES) -tables build/tables \
		-charges build/capsensor/sense_charge.tsv -pelgrom $(PELGROM) \
		-out $(PREDICTED) -report reports/capsensor_predicted.md

# PREDICTED AGAINST MEASURED
SIGNOFF_REPORT := build/signoff/capsensor/report.json
# More options of that run, such as -v
SIGNOFF_ARGS ?=

.PHONY: check-predicted

# Sign-off empties its folder as it starts and writes report.json last, so the
# copies that a fault runs in hold no report. Only then is one made here, from
# the spec rows alone.
$(SIGNOFF_REPORT):
	signoff run signoff/capsensor.toml --only spec -j $(JOBS) $(SIGNOFF_ARGS)

# Schematic delay at ss 1.0 V, the second measurement of the predicted delay
SCHEMATIC_DELAY := build/signoff/capsensor.sim.overdrive/spec/values.csv

$(SCHEMATIC_DELAY): cells/capsensor_comparator.spice benches/overdrive.sp
	signoff sim signoff/capsensor.toml overdrive --corner ss_1v0 --schematic -j $(JOBS)

check-predicted: $(PREDICTED) build/capsensor/offset_split.tsv $(SIGNOFF_REPORT) $(SCHEMATIC_DELAY)
	$(LAKESIZER) compare -predicted $(PREDICTED) -signoff $(SIGNOFF_REPORT) \
		-values build/signoff/capsensor/spec/values.csv -split build/capsensor/offset_split.tsv \
		-schematic-values $(SCHEMATIC_DELAY) \
		-netlist cells/capsensor_comparator.spice -jobs $(JOBS) -out reports/capsensor_measured_vs_predicted.md

# Sign-off compares these with the committed views ([[rebuilt]])
fresh: $(FRESH)

# A failing headroom check stops the views
$(FRESH_SIZED) &: $(SIZES) $(HEADROOM) lakesizer/netlist.tcl lakesizer/layout.tcl
	$(LAKESIZER) netlist -sizes $(SIZES) -out build/views/cells
	$(LAKESIZER) layout -sizes $(SIZES) -out build/views/layout

# The capacitor pair with its trim from make equations and the reset switch
$(FRESH_DRAWN) &: build/capsensor/trim.tsv $(TABLES) $(CROSSING_TABLES) lakesizer/capacitors.tcl
	$(LAKESIZER) capacitors -tables build/tables -trim build/capsensor/trim.tsv \
		-cells build/views/cells -layout build/views/layout

# Rewrites the committed views, and the fault patches made from them, from
# fresh sizes. Both kinds are built aside first, so a failure in either leaves
# the committed views as they were.
views: $(FRESH)
	cp $(CELLS:%=build/views/cells/%.spice) cells/
	cp $(CELLS:%=build/views/layout/%.tcl) layout/
	$(TCLSH) tests/faults/make_pair_w4.tcl
	$(TCLSH) tests/faults/make_c2_halved.tcl

gds: $(GDS)

build/layout/%.gds: layout/%.tcl lakesizer/layout.tcl lakesizer/capacitors.tcl
	$(LAKESIZER) magic -script $<

# SIGN-OFF
signoff: $(FRESH) $(GDS)
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config -j $(JOBS) || exit 1; \
	done

# The extracted SENSE charge must agree with the schematic table at tt 1.0 V
check-sense: signoff build/capsensor/sense_charge.tsv
	$(LAKESIZER) sense-check -values build/signoff/capsensor/spec/values.csv \
		-table build/capsensor/sense_charge.tsv -corner tt_1v0

# The trim sized again from the extracted SENSE charge of the sign-off run,
# at the binding combinations chosen from the schematic charge points
check-trim: signoff build/capsensor/sense_charge.tsv
	$(LAKESIZER) equations $(TRIM_ARGS) \
		-extracted build/signoff/capsensor/spec/values.csv -out build/capsensor/equations.tsv \
		-trim-out build/capsensor/trim_extracted.tsv

# The ramp buffer's operating point at RAMP_IN = 0.52 VDD, its headroom at
# 0.1, 0.52 and 0.9 VDD and its slew and fall, predicted from the tables and
# held against ngspice on the schematic
check-buffer: $(SIZES) $(TABLES) $(CROSSING_TABLES) $(SPEC) lakesizer/buffer.tcl
	$(LAKESIZER) buffer -spec $(SPEC) -sizes $(SIZES) -tables build/tables -jobs $(JOBS) \
		-out build/capsensor/buffer_op.tsv

# Own layout checks of the capacitor pair: common centroid and guard ring
check-layout: build/layout/capsensor_capacitors.gds
	$(PYTHON_EXE) lakesizer/layout_check.py centroid --gds $< --cell capsensor_capacitors \
		--top SENSE --driven RAMP --ground VSS
	$(PYTHON_EXE) lakesizer/layout_check.py ring --gds $< --cell capsensor_capacitors --net VSS

# The fringe and wiring that sized the trim must still be what extraction gives
check-capacitors: signoff build/capsensor/trim.tsv
	$(LAKESIZER) capacitors-check -values build/signoff/capsensor/spec/values.csv \
		-trim build/capsensor/trim.tsv -fringe $(FRINGE) -wiring $(WIRING) -corner tt_1v0

# Rows that a landed sign-off run has met must still pass and stay off the pending list
check-met: signoff
	$(LAKESIZER) met -list signoff/met -report $(SIGNOFF_REPORT) -pending signoff/pending

pending:
	@echo "OPEN ITEMS (signoff/pending)"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || true

# TESTS
unit:
	$(TCLSH) tests/all.tcl

test: pending unit tables sense split state equations signoff check-layout check-met check-sense check-trim \
		check-capacitors check-buffer check-predicted
	@$(MAKE) --no-print-directory pending

benchmark:
	$(LAKESIZER) benchmark -spec $(SPEC) -corner tt -out build/tables

clean:
	rm -rf build
