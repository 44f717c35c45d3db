# Kotix make targets

PYTHON ?= python3
# the layout script needs the klayout module: $PYTHON_EXE where the machine names one
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all check deps cosim unit signoff typ interstage testmode defects crossings attempts power aclr memory datasheet layout extraction clean

all: check

deps:
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest, skrf, klayout.db" 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt

cosim: build/cosim/kotix_seq_cosim.so

build/cosim/kotix_seq_cosim.so: rtl/kotix_seq.sv rtl/kotix_seq_cosim.sv scripts/build_cosim.sh
	bash scripts/build_cosim.sh

unit: deps
	$(PYTHON) -m pytest -q tests

# the drawn core and its picture for the docs; CI builds the GDS alone
layout:
	$(KLAYOUT_PYTHON) scripts/layout_core.py build/layout/kotix_core.gds doc/kotix_core_layout.png

build/layout/kotix_core.gds: scripts/layout_core.py
	$(KLAYOUT_PYTHON) scripts/layout_core.py build/layout/kotix_core.gds

# Magic's extraction of the core, one device a finger (signoff extract, without the
# project's netlist), then identical parallel fingers merged for the benches
build/extracted/kotix_core_merged.spice: build/layout/kotix_core.gds scripts/reduce_extraction.py
	$(SIGNOFF) extract signoff/kotix_core.toml kotix_core -D merged= --to build/magic
	$(PYTHON) scripts/reduce_extraction.py build/magic/kotix_core.spice $@

extraction: build/extracted/kotix_core_merged.spice

signoff: cosim build/extracted/kotix_core_merged.spice
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

check: deps cosim build/extracted/kotix_core_merged.spice unit signoff

typ: deps cosim
	$(PYTHON) scripts/typ.py

interstage: deps
	$(PYTHON) scripts/interstage.py

testmode: cosim
	$(PYTHON) scripts/testmode.py

defects: deps cosim
	$(PYTHON) scripts/testmode_defects.py

crossings: deps cosim
	$(PYTHON) scripts/crossings.py

attempts: deps
	$(PYTHON) scripts/attempts.py

power: deps
	$(PYTHON) scripts/power_limit.py

# plots and characteristics table from the last signoff run of signoff/kotix.toml
datasheet: deps
	$(PYTHON) scripts/datasheet.py

aclr: deps build/extracted/kotix_core_merged.spice
	$(PYTHON) scripts/aclr.py

# two-tone IMD3 of the extracted core at 5, 20 and 100 MHz spacing beside the model's (results/memory.md);
# three ngspice runs at once for about a quarter of an hour, so make check leaves it out
memory: deps build/extracted/kotix_core_merged.spice
	$(PYTHON) scripts/memory.py

clean:
	rm -rf build
