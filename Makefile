# kadensemux build

PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/kadensemux.toml
CELLS := $(shell sed -n 's/^cells = \[\(.*\)\]/\1/p' $(CONFIG) | tr -d '",')

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/kdm_core_site.lef
VERILOG := $(CELLS:%=build/verilog/%.v)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
SOURCES := $(wildcard kadensemux/*.py kadensemux/cells/*.py) tech/row_template.toml

.PHONY: all venv gds lef verilog extract views review test pytest signoff clean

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
review:
	python3 benches/review/run_cases.py

# tests and sign-off
test: all pytest signoff

pytest: $(VENV)/.done
	@start=$$(date +%s); $(PY) -m pytest -v; status=$$?; \
	echo "make: pytest took $$(( $$(date +%s) - start )) s"; exit $$status

signoff: all
	@start=$$(date +%s); signoff run $(CONFIG); status=$$?; \
	echo "make: signoff run took $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf build
