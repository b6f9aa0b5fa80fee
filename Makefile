SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech
export KLAYOUT_PATH := $(KIT)/klayout
MAGIC := magic -dnull -noconsole -rcfile $(KIT)/magic/ihp-sg13g2.magicrc
SCHEMATICS := $(basename $(notdir $(wildcard schematic/*.sch)))
BENCHES := $(basename $(notdir $(wildcard bench/*.sch)))
CONFIGS := primitives log_lowpass
LIBRARY := $(shell python3 -c 'import tomllib; print(*tomllib.load(open("signoff/primitives.toml", "rb"))["library"]["cells"])')

.PHONY: all devices layout netlist benches test check checks guard centroid signoff lock clean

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

# Own layout checks on every [library] cell of signoff/primitives.toml, built by make layout
guard centroid:
	@test -n "$(LIBRARY)" || { echo "$@: no [library] cells read from signoff/primitives.toml"; exit 1; }
	@failed=0; for cell in $(LIBRARY); do klayout -zz -r checks/$@.py -rd gds=build/gds/$$cell.gds || failed=1; done; exit $$failed

checks: guard centroid

signoff:
	@for config in $(CONFIGS); do signoff run signoff/$$config.toml || exit 1; done

test: check checks signoff

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
