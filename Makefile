# =============================================================================
# Makefile  builds, benches and sign-off of the front end
# =============================================================================

PDK_ROOT  ?= /opt/pdk
KIT       := $(PDK_ROOT)/ihp-sg13g2
CELLS     := $(KIT)/libs.ref/sg13g2_stdcell
PYTHON    ?= python3
CONFIGS   := $(wildcard signoff/*.toml)
CONFIGS   := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all logic sizing test sweep signoff check clean

all: logic

# ---------------------------------------------------------------- logic
logic: build/logic/sweep_logic.spice

build/logic/typ.lib: $(CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
	mkdir -p $(@D)
	cp $< $@

build/logic/sweep_logic.json: rtl/sweep_logic.sv flow/synth.ys build/logic/typ.lib
	TMPDIR=/tmp yosys -q -l build/logic/synth.log flow/synth.ys

build/logic/sweep_logic.spice: build/logic/sweep_logic.json flow/netlist_spice.py
	$(PYTHON) flow/netlist_spice.py $< $(CELLS)/spice/sg13g2_stdcell.spice $@

# ---------------------------------------------------------------- sizing tables
sizing:
	cd sizing && $(PYTHON) gmid.py --out ../build/sizing && $(PYTHON) delay.py --out ../build/sizing

# ---------------------------------------------------------------- tests and benches
test:
	$(PYTHON) -m pytest -q tests

# The main job: the whole circuit acquiring at the typical corner.
sweep: logic
	signoff sim signoff/acquisition.toml sweep --corner tt

signoff: logic
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

check: logic sizing test signoff

clean:
	rm -rf build
