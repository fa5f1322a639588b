PYTHON ?= /usr/bin/python3
PYTHON_EXE ?= /opt/eda/bin/python3
VENV := .venv
CONFIGS := signoff/core.toml signoff/haavi.toml
BENCHES := sparam stages noise dcop supply wake bias_loop
GDS := build/gds/top.gds
EXTRACTED := build/extracted/top.spice
LEF := build/lef/top.lef
JOBS ?= 2
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup records test gds extract lef antenna density returns main signoff ci pending png crossings \
	compression temperature touchstone plots figures

setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml constraints.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -c constraints.txt -e ".[test]"
	touch $@

# matplotlib for the record plots, kept out of the package's own dependencies
records: $(VENV)/.records

$(VENV)/.records: $(VENV)/.done
	$(VENV)/bin/pip install --quiet -c constraints.txt -e ".[test,records]"
	touch $@

test: setup
	$(VENV)/bin/pytest -q tests

# layout of the macro, and the flat netlist that the macro decks simulate
gds: $(GDS)

LAYOUT_CHECKS := layout/lef.py layout/antenna.py layout/density.py layout/png.py layout/returns.py

$(GDS): $(filter-out $(LAYOUT_CHECKS),$(wildcard layout/*.py)) $(wildcard cells/*.sp)
	$(PYTHON_EXE) layout/top.py

extract: $(EXTRACTED)

$(EXTRACTED): $(GDS) signoff/core.toml
	signoff extract signoff/core.toml top

# abstract of the macro for a chip's floorplan
lef: $(LEF)

$(LEF): $(GDS) layout/lef.py layout/kit.py
	$(PYTHON_EXE) layout/lef.py $(GDS) top $@

# the kit's antenna rules on the macro, where a violation fails the target
antenna: $(GDS)
	$(PYTHON_EXE) layout/antenna.py $(GDS) top build/antenna/top

# the kit's density rules on the macro, reported only because the chip's fill sets the density
density: $(GDS)
	$(PYTHON_EXE) layout/density.py $(GDS) top build/density/top

# return models from the drawn straps, committed as cells/returns.sp
returns:
	$(PYTHON_EXE) layout/returns.py

png: $(GDS)
	$(PYTHON_EXE) layout/png.py $(GDS) top doc/top.png

# every bench at the typical corner, one after another
main: setup extract
	@for bench in $(BENCHES); do signoff sim signoff/haavi.toml $$bench --corner tt || exit 1; done

# every configuration, whole; a failed or broken one fails the target after the rest have run
signoff: setup extract lef
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# each block's shortest bench at the crossings that the corners leave out, outside CI
CROSSINGS := ss_cold_high,ss_hot_high,ff_hot_low,ff_cold_low,passive_fast_hbt_slow,passive_slow_hbt_fast
crossings: setup extract
	@for bench in stages stages_low bias_loop enable settle step sparam sparam_low noise dcop; do \
	    signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 --out build/crossings/$$bench || exit 1; done

ci: test signoff antenna density

# power-swept gain at 24 GHz in both gain states beside the models' compression points, recorded in doc/records, outside ci
COMPRESSION_CORNERS := tt,ss_cold,ss_hot
compression: records extract
	@status=0; \
	signoff sim benches/compression.toml compression compression_low --corner $(COMPRESSION_CORNERS) --samples 0 \
	    -j $(JOBS) --out build/records/compression || status=1; \
	signoff sim signoff/haavi.toml model model_low --corner $(COMPRESSION_CORNERS) --samples 0 -j $(JOBS) --out build/records/model \
	    || echo "the model benches ended non-zero; rows that the models miss print as misses, and the record below fails on any figure it cannot read"; \
	$(VENV)/bin/python benches/record_compression.py build/records/compression \
	    build/records/model/spec/values.csv $(COMPRESSION_CORNERS) || status=1; \
	exit $$status

# the band at tt and 2.4 V from -40 to 85 C, recorded in doc/records, outside ci
TEMPERATURES := $(shell seq -s, -40 5 85)
temperature: records extract
	@status=0; \
	signoff sim benches/temperature.toml temperature --corner tt --samples 0 -j $(JOBS) \
	    --at temp=$(TEMPERATURES) --out build/records/temperature || status=1; \
	$(VENV)/bin/python benches/record_temperature.py build/records/temperature $(TEMPERATURES) || status=1; \
	exit $$status

# an s2p file of the extracted macro at each corner, for an integrator's simulator, outside ci
CORNERS := tt,ss_cold,ss_hot,ff_hot,ff_cold
touchstone: setup extract
	@status=0; \
	signoff sim signoff/haavi.toml sparam --corner $(CORNERS) --samples 0 -j $(JOBS) \
	    --out build/records/touchstone || status=1; \
	$(VENV)/bin/python benches/touchstone.py build/records/touchstone $(CORNERS) build/touchstone || status=1; \
	exit $$status

pending:
	@cat signoff/pending

# datasheet plots from their own runs of the macro benches, outside ci
plots: records extract
	@for bench in sparam sparam_low noise; do \
	    signoff sim signoff/haavi.toml $$bench --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/plots/$$bench || exit 1; done
	signoff sim signoff/haavi.toml wake --corner tt,ss_hot --samples 0 -j $(JOBS) --out build/plots/wake
	signoff sim signoff/haavi.toml step_tone --corner ss_cold,ss_hot --samples 0 -j $(JOBS) --out build/plots/step_tone
	$(VENV)/bin/python doc/plots.py

# datasheet table from the last whole run of each configuration
VALUES := build/signoff/haavi/spec/values.csv build/signoff/core/spec/values.csv
figures: setup
	$(VENV)/bin/python doc/figures.py $(VALUES)
