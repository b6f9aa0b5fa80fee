SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech
export KLAYOUT_PATH := $(KIT)/klayout
# The kit's PCell library writes its preprocessed modules under one fixed name in the temp folder
# and deletes them after loading, so KLayout runs that start together (signoff's fault builds)
# collide. Each copy of the project keeps its own temp folder.
export TMPDIR := $(CURDIR)/build/tmp
$(shell mkdir -p build/tmp)
MAGIC := magic -dnull -noconsole -rcfile $(KIT)/magic/ihp-sg13g2.magicrc
SCHEMATICS := $(basename $(notdir $(wildcard schematic/*.sch)))
BENCHES := $(basename $(notdir $(wildcard bench/*.sch)))
CONFIGS := primitives log_lowpass cascade7
BLOCKS := log_lowpass
CACE_VERSION := 2.13.0
CACE_VENV := build/cace-venv
# Netlist that the datasheet simulates: signoff's extracted one, written by signoff extract
DATASHEET_NETLIST ?= build/extracted/log_lowpass.spice
DATASHEET_JOBS ?= 3
LIBRARY := $(shell python3 -c 'import tomllib; print(*tomllib.load(open("signoff/primitives.toml", "rb"))["library"]["cells"])')

.PHONY: all devices layout netlist benches test check checks guard centroid instances picture signoff datasheet lock clean

all: layout netlist benches

devices:
	tclsh layout/devices.tcl
	klayout -zz -r layout/devices.py

layout: devices
	@mkdir -p build
	$(MAGIC) layout/build.tcl </dev/null >build/magic.log 2>&1 || { tail -20 build/magic.log; exit 1; }
	@tail -1 build/magic.log

netlist:
	@for cell in $(SCHEMATICS); do schematic/netlist.sh $$cell build/netlist || exit 1; done
	@echo "netlist: $(words $(SCHEMATICS)) schematics"

benches:
	@for bench in $(BENCHES); do schematic/netlist.sh --bench $$bench build/bench || exit 1; done
	@echo "benches: $(words $(BENCHES)) testbenches"

check:
	tclsh tests/all.tcl

# Own layout checks on every [library] cell of signoff/primitives.toml, built by make layout; the
# guard check also on the section, whose arrays each have a ring
guard centroid:
	@test -n "$(LIBRARY)" || { echo "$@: no [library] cells read from signoff/primitives.toml"; exit 1; }
	@failed=0; for cell in $(LIBRARY) $(if $(filter guard,$@),$(BLOCKS)); do \
		klayout -zz -r checks/$@.py -rd gds=build/gds/$$cell.gds || failed=1; done; exit $$failed

checks: guard centroid

# npn13G2 instances of every [library] cell with an npn13G2 in its schematic against the netlist that
# signoff run signoff/primitives.toml extracted, so that run comes first and this stays out of checks
instances:
	@test -n "$(LIBRARY)" || { echo "$@: no [library] cells read from signoff/primitives.toml"; exit 1; }
	@failed=0; checked=0; for cell in $(LIBRARY); do \
		schematic=build/netlist/$$cell.spice; \
		test -f $$schematic || { echo "$@: $$schematic is missing, run make first"; failed=1; continue; }; \
		grep -qiw npn13G2 $$schematic || continue; \
		checked=$$((checked + 1)); \
		klayout -zz -r checks/instances.py -rd gds=build/gds/$$cell.gds \
			-rd netlist=build/signoff/primitives/netlists/$$cell.spice || failed=1; \
	done; \
	test $$checked -gt 0 || { echo "$@: no [library] cell has an npn13G2 in its schematic"; failed=1; }; \
	exit $$failed

picture:
	@test -n "$(CELL)" || { echo "picture: name the cell, make picture CELL=NAME"; exit 1; }
	@$(MAKE) --no-print-directory layout
	@mkdir -p doc/pictures
	klayout -zz -r layout/picture.py -rd gds=build/gds/$(CELL).gds -rd png=doc/pictures/$(CELL).png

signoff:
	@for config in $(CONFIGS); do signoff run signoff/$$config.toml || exit 1; done

test: check checks signoff

$(CACE_VENV)/cace-$(CACE_VERSION):
	rm -rf $(CACE_VENV)
	python3.11 -m venv $(CACE_VENV)
	$(CACE_VENV)/bin/pip install -q cace==$(CACE_VERSION)
	touch $@

# signoff first, for its table and its netlists, then CACE on the ac and thd benches. CACE's source stays
# "schematic" because any other makes it extract the layout with Magic; the templates include
# DATASHEET_NETLIST instead.
datasheet: all $(CACE_VENV)/cace-$(CACE_VERSION)
	signoff run signoff/log_lowpass.toml -j $(DATASHEET_JOBS)
	signoff extract signoff/log_lowpass.toml log_lowpass
	python3 cace/template.py cace/log_lowpass.yaml --netlist $(DATASHEET_NETLIST) --out build/cace/templates
	$(CACE_VENV)/bin/cace cace/log_lowpass.yaml -j $(DATASHEET_JOBS) --parallel-parameters 1 -s schematic \
		--max-runs 1 --no-progress-bar >build/cace/cace.log 2>&1 || { tail -30 build/cace/cace.log; exit 1; }
	$(CACE_VENV)/bin/python cace/datasheet.py --runs build/cace/runs --signoff build/signoff/log_lowpass \
		--netlist $(DATASHEET_NETLIST) --cace $(CACE_VERSION) --out doc/datasheet

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
