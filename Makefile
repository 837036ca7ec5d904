# kimta build

PYTHON ?= python3
VENV := .venv
VPY := $(VENV)/bin/python
DESIGN := designs/opamp.toml
CELLS := opamp_pair opamp_load opamp_cc opamp

.PHONY: all venv tables update-tables plots opamp comparator preamp preamp-crossings cells comparator-cells preamp-cells inspect wirecap comparator-va test \
	signoff datasheet mc500 crossings ranges attempts comparator-crossings clean

all: cells

# Create the virtual environment once; the stamp tracks pyproject.toml
$(VENV)/stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --upgrade pip
	$(VPY) -m pip install --quiet -e '.[test]'
	touch $@

venv: $(VENV)/stamp

# Sweep both devices at every corner into build/gmid; CI compares them with data/gmid
tables: $(VENV)/stamp
	$(VPY) -m kimta.cli characterise --out build/gmid --work build/characterise

update-tables: tables
	mkdir -p data/gmid
	cp build/gmid/*.csv.xz build/gmid/fits.csv data/gmid/

plots: $(VENV)/stamp
	$(VPY) -m pip install --quiet -e '.[test,plot]'
	$(VPY) -m kimta.cli plots --out build/plots

# Size the op-amp from the committed tables and write its netlist
opamp: $(VENV)/stamp
	$(VPY) -m kimta.cli size opamp --design $(DESIGN) --limits signoff/opamp.limits.toml --out build

# Size the comparator by its own benches and write its netlist
comparator: $(VENV)/stamp
	$(VPY) -m kimta.cli size comparator --design designs/comparator.toml --limits signoff/comparator.limits.toml --out build

# Size the preamplifier and its own op-amp, and run every bench at three corners
preamp: $(VENV)/stamp
	$(VPY) -m kimta.cli size preamp --design designs/preamp.toml --limits signoff/preamp.limits.toml --out build

cells: opamp
	$(VPY) -m kimta.cli cells --design $(DESIGN) --sizing build/opamp/sizing.json --out build $(CELLS)

# Draw the comparator from the sizing that make comparator wrote, sizing it
# first only when there is none
build/comparator/sizing.json:
	$(MAKE) comparator

comparator-cells: $(VENV)/stamp build/comparator/sizing.json
	$(VPY) -m kimta.cli cells --design designs/comparator.toml --sizing build/comparator/sizing.json --out build comparator

# Draw the preamplifier and its op-amp from the sizings that make preamp wrote,
# sizing first only when there is none
build/preamp/sizing.json:
	$(MAKE) preamp

preamp-cells: $(VENV)/stamp build/preamp/sizing.json
	$(VPY) -m kimta.cli cells --design designs/preamp_opamp.toml --sizing build/preamp_opamp/sizing.json \
	  --out build preamp_opamp
	$(VPY) -m kimta.cli cells --design designs/preamp.toml --sizing build/preamp/sizing.json --out build preamp

inspect: cells comparator-cells preamp-cells
	$(VPY) -m kimta.cli inspect --design $(DESIGN) --sizing build/opamp/sizing.json --out build
	$(VPY) -m kimta.cli inspect --design designs/comparator.toml --sizing build/comparator/sizing.json --out build
	$(VPY) -m kimta.cli inspect --design designs/preamp.toml --sizing build/preamp/sizing.json --out build preamp

# Hold the wire capacitance of each differential pair in signoff's extraction,
# and print the preamplifier's high-impedance nodes against every other net
wirecap: $(VENV)/stamp
	$(VPY) -m kimta.cli wirecap --netlist build/signoff/opamp/netlists/opamp.spice --design $(DESIGN) --cell opamp
	$(VPY) -m kimta.cli wirecap --netlist build/signoff/comparator/netlists/comparator.spice --design designs/comparator.toml --cell comparator
	$(VPY) -m kimta.cli wirecap --netlist build/signoff/preamp/netlists/preamp.spice --design designs/preamp.toml \
	  --cell preamp --net sum --net mid

test: $(VENV)/stamp
	$(VPY) -m pytest -v

signoff: comparator preamp inspect tables
	signoff run signoff/opamp.toml
	signoff run signoff/comparator.toml
	signoff run signoff/preamp.toml
	$(MAKE) wirecap comparator-va
	$(VPY) -m kimta.cli pending --file signoff/pending

# Write the comparator's behavioural model from its sign-off figures at tt
comparator-va: $(VENV)/stamp
	$(VPY) -m kimta.cli comparator-va --values build/signoff/comparator/spec/values.csv --out build/comparator/comparator.va

# Write every datasheet from the last sign-off runs
datasheet: $(VENV)/stamp
	$(VPY) -m kimta.cli datasheet --block opamp
	$(VPY) -m kimta.cli datasheet --block comparator
	$(VPY) -m kimta.cli datasheet --block preamp

# Outside CI: 500 mismatch samples of the offset bench on the extracted netlist
mc500: cells
	signoff sim signoff/opamp.toml offset --samples 500 --out build/signoff/mc500

# Outside CI: the crossings of corners and passives, and the loop at a 1.2 V output
crossings: cells
	signoff sim signoff/opamp_crossings.toml op loop loop_high --corner tt,ss_hot,ff_cold,ss_cold,ff_hot_low_supply,ss_hot_passives_low,ff_cold_passives_high

# Outside CI: the input common-mode range and the output swing, where the
# follower's loop gain at 1 Hz holds the dc_gain row's min, at five corners
ranges: cells
	signoff sim signoff/opamp_ranges.toml ranges --corner tt,ss_hot,ff_cold,ss_cold,ff_hot --out build/signoff/opamp_ranges

# Outside CI: each compensation attempt sized from its own design file, and
# the signed-off design beside them, on their schematics at the corners and
# the crossings, with 40 mismatch samples at tt
ATTEMPTS := miller cascode buffer cascode_fast
ATTEMPT_CORNERS := tt,ss_hot,ff_cold,ss_cold,ff_hot_low_supply,ss_hot_passives_low,ff_cold_passives_high
attempts: $(VENV)/stamp
	status=0; for attempt in $(ATTEMPTS); do \
	  design=designs/opamp_$$attempt.toml; [ $$attempt = miller ] && design=$(DESIGN); \
	  $(VPY) -m kimta.cli size opamp --design $$design --limits signoff/opamp.limits.toml \
	    --out build/attempts/$$attempt > build/attempts/$$attempt.log 2>&1 || { status=1; continue; }; \
	  signoff sim signoff/opamp_attempt.toml op loop loop_high noise cmrr psrr settle --corner $(ATTEMPT_CORNERS) \
	    -D attempt=$$attempt --out build/signoff/attempts/$$attempt || status=1; \
	  signoff sim signoff/opamp_attempt.toml offset cmrr --samples 40 --corner tt \
	    -D attempt=$$attempt --out build/signoff/attempts/$${attempt}_mismatch || status=1; \
	done; exit $$status

# Outside CI: the preamplifier's operating point and AC at its corners and the
# crossings on the extracted netlist (PREAMP_NETLIST=--schematic for the schematic)
PREAMP_NETLIST ?=
preamp-crossings: preamp-cells
	signoff sim signoff/preamp_crossings.toml pre_op pre_ac $(PREAMP_NETLIST) \
	  --corner tt,ss_hot,ff_cold,ss_cold,ff_hot_low_supply,ss_hot_passives_low,ff_cold_passives_high \
	  --out build/signoff/preamp_crossings

# Outside CI: the comparator's shortest bench, and cmp_decide for the rows it
# alone measures, at its corners and the crossings on the extracted netlist
# (NETLIST=--schematic for the schematic). signoff sim runs a corner list in
# parallel, so each corner is run alone.
NETLIST ?=
COMPARATOR_CORNERS := tt ss_hot ff_cold ss_cold ff_hot_low_supply ss_hot_passives_low ff_cold_passives_high
comparator-crossings: comparator-cells
	status=0; for corner in $(COMPARATOR_CORNERS); do \
	  signoff sim signoff/comparator_crossings.toml cmp_kick cmp_decide --corner $$corner $(NETLIST) \
	    --out build/signoff/comparator_crossings/$$corner || status=1; \
	done; exit $$status

clean:
	rm -rf build
