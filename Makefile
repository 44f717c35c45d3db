# Kotix make targets

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all check deps cosim unit signoff typ interstage testmode defects crossings attempts power aclr layout clean

all: check

deps:
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest, skrf" 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt

cosim: build/cosim/kotix_seq_cosim.so

build/cosim/kotix_seq_cosim.so: rtl/kotix_seq.sv rtl/kotix_seq_cosim.sv scripts/build_cosim.sh
	bash scripts/build_cosim.sh

unit: deps
	$(PYTHON) -m pytest -q tests

signoff: cosim
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

check: deps cosim unit signoff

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

aclr layout:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build
