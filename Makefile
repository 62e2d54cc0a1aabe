# =============================================================================
# Makefile  builds, benches and sign-off of the front end
# =============================================================================

PDK_ROOT  ?= /opt/pdk
KIT       := $(PDK_ROOT)/ihp-sg13g2
CELLS     := $(KIT)/libs.ref/sg13g2_stdcell
PYTHON    ?= python3
CONFIGS   := $(wildcard signoff/*.toml)
CONFIGS   := $(filter-out %.limits.toml %.benches.toml,$(CONFIGS))

.PHONY: all requirements logic model sizing test sweep signoff check crossed rc kit clean

all: logic model extracted

# ---------------------------------------------------------------- python packages
# Installed where an import of any of them fails, so a fresh clone needs no step of its own.
requirements:
	@$(PYTHON) -c "import numpy, pytest, gdstk" 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt

# ---------------------------------------------------------------- logic
logic: build/logic/sweep_logic.spice

build/logic/typ.lib: $(CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
	mkdir -p $(@D)
	cp $< $@

build/logic/sweep_logic.json build/logic/sweep_logic.v &: rtl/sweep_logic.sv flow/synth.ys build/logic/typ.lib
	TMPDIR=/tmp yosys -q -l build/logic/synth.log flow/synth.ys

build/logic/sweep_logic.spice: build/logic/sweep_logic.json flow/netlist_spice.py | requirements
	$(PYTHON) flow/netlist_spice.py $< $(CELLS)/spice/sg13g2_stdcell.spice $@

# ---------------------------------------------------------------- model
# The Verilog-A front end for ngspice, and the sweep logic for d_cosim.
model: build/model/frontend.osdi build/model/sweep_logic.vvp

build/model/frontend.osdi: model/frontend.va
	mkdir -p $(@D)
	openvaf -o $@ $<

build/model/sweep_logic.vvp: rtl/sweep_logic.sv model/timescale.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ model/timescale.sv rtl/sweep_logic.sv

# ---------------------------------------------------------------- sizing tables
sizing:
	cd sizing && $(PYTHON) gmid.py --out ../build/sizing && $(PYTHON) delay.py --out ../build/sizing

# ---------------------------------------------------------------- layout
# Every drawn cell has its script layout/CELL.py and its configuration
# signoff/CELL.toml. Benches simulate Magic's netlist with identical units merged.
DRAWN    := postamp rssi comparator
GDS      := $(DRAWN:%=build/layout/%.gds)
REDUCED  := $(DRAWN:%=build/layout/%_reduced.spice)

.PHONY: layout extracted
layout: $(GDS)

extracted: $(REDUCED)

build/layout/%.gds: layout/%.py layout/draw.py circuits/%.spice | requirements
	$(PYTHON) layout/$*.py

build/layout/%_reduced.spice: build/layout/%.gds signoff/%.toml layout/reduce.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/reduce.py build/extracted/$*.spice $@

# ---------------------------------------------------------------- tests and benches
test: | requirements
	$(PYTHON) -m pytest -q tests

# The main job: the whole circuit acquiring at the typical corner.
sweep: logic extracted
	signoff sim signoff/acquisition.toml sweep --corner tt

signoff: logic model extracted
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

check: logic model sizing extracted test signoff

# ---------------------------------------------------------------- crossed corners
# Too long for CI. Every failure is kept in the record, so the run's verdict
# does not stop the target.
CROSSED := signoff/crossings/eighteen.toml

crossed: logic extracted
	-signoff run $(CROSSED)
	{ echo "# Crossed-corner results"; echo; \
	  echo "Written by \`make crossed\` (doc/results_table.py) from the run of $$(date -u +%Y-%m-%d),"; \
	  echo "post-amplifier, RSSI and comparator extracted, the other blocks schematic, nominal devices. Values outside a row's limit are marked missed."; echo; \
	  $(PYTHON) doc/results_table.py build/signoff/eighteen/spec/values.csv --config $(CROSSED); \
	} > signoff/crossings/results.md.new
	mv signoff/crossings/results.md.new signoff/crossings/results.md

# ---------------------------------------------------------------- wire resistance
# Drawn cells on Magic's RC netlist at ss_cold and ss_hot. Too long for CI, and
# every failure is kept in the record.
RC := signoff/rc/rc.toml

# Two cores, so that no more than two simulations run at once.
rc: layout
	-signoff run -j 2 $(RC)
	{ echo "# Results with wire resistance"; echo; \
	  echo "Written by \`make rc\` (doc/results_table.py) from the run of $$(date -u +%Y-%m-%d),"; \
	  echo "drawn cells on Magic's RC netlist, the other blocks schematic, nominal devices. Values outside a row's limit are marked missed."; echo; \
	  $(PYTHON) doc/results_table.py build/signoff/rc/spec/values.csv --config $(RC) \
	    --netlist "extracted with wire resistance"; \
	} > signoff/rc/results.md.new
	mv signoff/rc/results.md.new signoff/rc/results.md

# ---------------------------------------------------------------- kit decks
# The kit's full DRC with density and antenna on the copy with no-fill, and
# its KLayout LVS against the CDL in the form that deck extracts. Run once on
# every drawn cell and recorded; the lone-cell density minimums are expected.
KIT_DRC := $(KIT)/libs.tech/klayout/tech/drc/run_drc.py
KIT_LVS := $(KIT)/libs.tech/klayout/tech/lvs/run_lvs.py

kit: layout
	@status=0; for cell in $(DRAWN); do \
	  mkdir -p build/kit/$$cell; \
	  drawn=""; [ -f build/layout/$${cell}_lvs.json ] && drawn="--drawn build/layout/$${cell}_lvs.json"; \
	  $(PYTHON) layout/cdl.py circuits/$$cell.spice build/kit/$$cell/$$cell.cdl $$drawn \
	    --gds build/layout/$$cell.gds || status=1; \
	  $(PYTHON) $(KIT_LVS) --layout=build/layout/$$cell.gds --netlist=build/kit/$$cell/$$cell.cdl \
	    --topcell=$$cell --run_dir=build/kit/$$cell/lvs || status=1; \
	  $(PYTHON) $(KIT_DRC) --path=build/layout/$${cell}_nofill.gds --topcell=$$cell --mp=1 \
	    --density_thr=1 --antenna --run_dir=build/kit/$$cell/drc || true; \
	done; exit $$status

clean:
	rm -rf build
