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

# Liberty at the corners CI builds; a fault build narrows LIB_CELLS and CORNERS
CORNERS ?= tt ss
LIB_CELLS ?=
LIB_NAMES := kadensemux_tt_1p20V_27C.lib kadensemux_ss_1p08V_125C.lib
LIBERTY := $(LIB_NAMES:%=build/lib/%)
TYPICAL_LIB := lib/kadensemux_tt_1p20V_27C.lib
CHAR_SOURCES := $(wildcard kadensemux/characterise/*.py) kadensemux/spice.py kadensemux/corners.py \
	kadensemux/catalog.py kadensemux/verilog.py kadensemux/template.py

.PHONY: all venv gds lef verilog extract lib lib-check bench-char views review xor sizing print-python312 \
	tristate-check test pytest signoff clean

all: gds lef verilog extract lib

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
$(VERILOG) &: kadensemux/catalog.py kadensemux/verilog.py kadensemux/libertyfile.py $(TYPICAL_LIB) $(VENV)/.done
	$(PY) -m kadensemux.verilog --out build/verilog --liberty $(TYPICAL_LIB) $(CELLS)

# extracted netlists for characterisation
extract: $(EXTRACTED)
build/extracted/%.spice: build/gds/%.gds cells/%.cdl
	signoff extract $(CONFIG) $*

# Liberty from the extracted netlists
lib: $(LIBERTY)
$(LIBERTY) &: $(EXTRACTED) $(CHAR_SOURCES) $(VENV)/.done
	@start=$$(date +%s); \
	$(PY) -m kadensemux.characterise --out build/lib --corners $(CORNERS) $(if $(LIB_CELLS),--cells $(LIB_CELLS)); \
	status=$$?; echo "make: lib took $$(( $$(date +%s) - start )) s"; exit $$status

# one delay of each Liberty file against a hand-written deck
lib-check: lib
	$(PY) -m kadensemux.characterise.crosscheck

# off-state capacitance and floating leakage of every three-state output against each Liberty file
tristate-check: lib $(EXTRACTED)
	$(PY) -m kadensemux.tristate --corners $(CORNERS)

# cost of characterising the central cells, in a folder of its own
bench-char: $(VENV)/.done $(EXTRACTED)
	@start=$$(date +%s); \
	$(PY) -m kadensemux.characterise --cells INV_X1 MUX2_X1 EBUFN_X2 --corners tt ss \
		--out build/bench-char/lib --work build/bench-char/work; \
	status=$$?; echo "make: bench-char took $$(( $$(date +%s) - start )) s"; exit $$status

# copy the built abstracts, models and Liberty over the committed ones; the
# Verilog delays come from the committed typical Liberty, so run this twice
# after the Liberty changes
views: lef verilog lib
	cp $(LEF) lef/
	cp $(VERILOG) verilog/
	mkdir -p lib && cp $(LIBERTY) lib/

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
test: all pytest xor sizing lib-check tristate-check signoff

pytest: $(VENV)/.done
	@start=$$(date +%s); $(PY) -m pytest -v; status=$$?; \
	echo "make: pytest took $$(( $$(date +%s) - start )) s"; exit $$status

signoff: all
	@start=$$(date +%s); signoff run $(CONFIG); status=$$?; \
	echo "make: signoff run took $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf build
