# Wenlo build, characterisation and tests

PYTHON ?= python3
CONFIG := signoff/wenlo.toml
BENCHES := load iq loop step start psrr entry noise bias ea pd wake pd_ramp pd_pulse start_step wake_step shift bias_held bias_ramp start_ramp recover adaptive path model
TABLES := build/gmid/typ/nmos.npz

.PHONY: all tables sizing layout antenna layout-png plots datasheet typ crossings entry mismatch curves test signoff clean

all: sizing layout

$(TABLES): sizing/gmid.py sizing/gmid_sweep.sp
	$(PYTHON) sizing/gmid.py

tables: $(TABLES)

sizing: $(TABLES)
	$(PYTHON) sizing/bias.py
	$(PYTHON) sizing/ea.py
	$(PYTHON) sizing/core.py
	$(PYTHON) sizing/div.py
	$(PYTHON) sizing/pd.py

# draw every block, then assemble the top and write its abstract
LEAVES := wenlo_pd wenlo_bias wenlo_ea wenlo_core wenlo_div
LEAF_GDS := $(LEAVES:%=build/gds/%.gds)

layout: build/gds/wenlo.gds

build/gds/wenlo_%.gds: layout/wenlo_%.py layout/prims.py
	$(PYTHON) layout/wenlo_$*.py $@

# the core prints its supply path from the top's pins, so it reads the top's row band too
build/gds/wenlo_core.gds: layout/wenlo.py ip/wenlo.spice

build/gds/wenlo.gds: layout/wenlo.py layout/prims.py $(LEAF_GDS) ip/wenlo.spice
	$(PYTHON) layout/wenlo.py $@ build/lef/wenlo.lef

# the kit's antenna rules on the whole IP, which the sign-off's DRC leaves out
antenna: build/gds/wenlo.gds layout/antenna.py
	$(PYTHON) layout/antenna.py build/gds/wenlo.gds

# pictures of the drawn top and core for the docs; needs KLayout, outside CI
LYP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

layout-png: build/gds/wenlo.gds layout/plot.py
	klayout -zz -r layout/plot.py -rd gds=build/gds/wenlo.gds -rd png=doc/layout.png -rd lyp=$(LYP)
	klayout -zz -r layout/plot.py -rd gds=build/gds/wenlo_core.gds -rd png=doc/layout_core.png -rd lyp=$(LYP)

# the datasheet's curves and the layout picture, outside CI
plots: $(TABLES) layout layout-png
	$(PYTHON) doc/tools/plots.py

# the datasheet's tables, from the figures that the last signoff run of each configuration left
datasheet:
	$(PYTHON) doc/tools/datasheet.py

# run every bench at the typical corner and print the rows that apply there; a row not measured fails
typ: $(TABLES) layout
	@mkdir -p build
	@for bench in $(BENCHES); do \
		echo "running $$bench at typ"; \
		rm -f build/signoff/wenlo.sim.$$bench/spec/table.md; \
		signoff sim $(CONFIG) $$bench --corner typ > build/typ_$$bench.log 2>&1; \
		test -s build/signoff/wenlo.sim.$$bench/spec/table.md || { cat build/typ_$$bench.log; exit 1; }; \
	done
	@echo
	@$(PYTHON) doc/tools/typ_table.py $(BENCHES)

# run the block benches once at the crossings, outside CI, and write their table into the design notes
crossings: $(TABLES) layout
	$(PYTHON) doc/tools/crossings.py

# supply rejection by entry path at typical, slow and fast, written into the design notes, outside CI
entry: $(TABLES) layout
	$(PYTHON) doc/tools/entry.py

# predict the accuracy distribution from the block spreads and compare it with the transistors, outside CI
mismatch: $(TABLES) layout
	$(PYTHON) model/mismatch.py

# the step off the specification's edge and capacitance, dropout and regulation, into the datasheet, outside CI
curves: $(TABLES) layout
	$(PYTHON) doc/tools/curves.py

test:
	$(PYTHON) -m pytest -v tests

signoff: sizing layout
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) ;; *) signoff run $$config ;; esac; \
	done

clean:
	rm -rf build
