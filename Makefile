SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

export TMPDIR := /tmp

.PHONY: all rtl layout tables test signoff check clean setup

all: rtl layout

rtl: build/rtl/wctl.spice

build/rtl/wctl_mapped.v: rtl/wctl.sv rtl/wctl.tcl
	mkdir -p build/rtl
	yosys -q -c rtl/wctl.tcl

build/rtl/wctl.spice: build/rtl/wctl_mapped.v rtl/netlist_to_spice.py
	$(PYTHON) rtl/netlist_to_spice.py $< $@

layout: build/layout/sc_array.gds

build/layout/sc_array.gds: layout/sc_array.py
	$(PYTHON) layout/sc_array.py $@

tables:
	$(PYTHON) tables/mos_tables.py
	$(PYTHON) tables/delay_table.py

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

check: setup all test signoff

include model/model.mk flow/wctl.mk doc/doc.mk

clean:
	rm -rf build

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
