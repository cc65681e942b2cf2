# kadensemux build

PYTHON ?= python3.11
PYTHON312 ?= $(firstword $(wildcard $(PYENV_ROOT)/versions/3.12*/bin/python3.12 /usr/local/bin/python3.12 /usr/bin/python3.12))
VENV := .venv
PY := $(VENV)/bin/python
GF_VENV := build/gf-venv
GF_TECH := $(GF_VENV)/lib/python3.12/site-packages/ihp/tech.py
CONFIG := signoff/kadensemux.toml
CELLS := $(shell sed -n 's/^cells = \[\(.*\)\]/\1/p' $(CONFIG) | tr -d '",')

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/kdm_core_site.lef
VERILOG := $(CELLS:%=build/verilog/%.v)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
SOURCES := $(wildcard kadensemux/*.py kadensemux/cells/*.py) tech/row_template.toml

.PHONY: all venv gds lef verilog extract views review xor sizing print-python312 test pytest signoff clean

all: gds lef verilog extract

# virtual environment
venv: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	$(PYTHON) -c 'import sys; assert sys.version_info >= (3, 11), sys.version'
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# layout and abstracts
gds: $(GDS)
build/gds/%.gds: $(SOURCES) $(VENV)/.done
	$(PY) -m kadensemux.cells.build --out build/gds $*

lef: $(LEF)
$(LEF) &: $(GDS) kadensemux/lef.py $(VENV)/.done
	$(PY) -m kadensemux.lef --gds build/gds --out build/lef $(CELLS)

verilog: $(VERILOG)
$(VERILOG) &: kadensemux/catalog.py kadensemux/verilog.py $(VENV)/.done
	$(PY) -m kadensemux.verilog --out build/verilog $(CELLS)

# extracted netlists for characterisation
extract: $(EXTRACTED)
build/extracted/%.spice: build/gds/%.gds cells/%.cdl
	signoff extract $(CONFIG) $*

# copy the built abstracts and models over the committed ones
views: lef verilog
	cp $(LEF) lef/
	cp $(VERILOG) verilog/

# simulated cases of the second plan review, on the kit's cells
review: $(VENV)/.done
	$(PY) benches/review/run_cases.py

# XOR study of the device PCells and the rule comparison with ihp-gdsfactory
xor: $(VENV)/.done $(GF_VENV)/.done
	@start=$$(date +%s); status=0; \
	$(PY) -m kadensemux.xor || status=1; \
	$(PY) -m kadensemux.rulecompare $(GF_TECH) || status=1; \
	echo "make: xor took $$(( $$(date +%s) - start )) s"; exit $$status

# delays at slow 1.08 V, -40 C and 125 C, beside the kit's cells
sizing: $(VENV)/.done $(EXTRACTED)
	@start=$$(date +%s); $(PY) -m kadensemux.sizing; status=$$?; \
	echo "make: sizing took $$(( $$(date +%s) - start )) s"; exit $$status

print-python312:
	@echo $(PYTHON312)

# The package is read, never imported, so its dependencies are left out.
$(GF_VENV)/.done:
	@test -n "$(PYTHON312)" || { echo "make: no Python 3.12 found under PYENV_ROOT or in /usr; set PYTHON312"; exit 1; }
	$(PYTHON312) -c 'import sys; assert sys.version_info[:2] == (3, 12), sys.version'
	$(PYTHON312) -m venv $(GF_VENV)
	$(GF_VENV)/bin/python -m pip install --quiet --no-deps ihp-gdsfactory==2.0.1
	touch $@

# tests and sign-off
test: all pytest xor sizing signoff

pytest: $(VENV)/.done
	@start=$$(date +%s); $(PY) -m pytest -v; status=$$?; \
	echo "make: pytest took $$(( $$(date +%s) - start )) s"; exit $$status

signoff: all
	@start=$$(date +%s); signoff run $(CONFIG); status=$$?; \
	echo "make: signoff run took $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf build
