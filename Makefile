# bonra build and checks

export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
PNG_PYTHON ?= $(PYTHON_EXE)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem'
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

CELLS := lna_core lna_gain lna_buffer lna_dac
DRAWN := lna_core lna_gain lna_buffer lna_dac
NETLISTS := $(CELLS:%=build/xschem/%.spice) build/xschem/bonra_lna.spice build/xschem/bonra_lna_loop.spice
BENCHES := sparam noise ripple supply loop startup function twotone twotone_low model
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists layout model layout_png series_table plots model_library typical twotone compression crossings test pytest signoff pending clean

all: netlists layout model

netlists: $(NETLISTS)

# xschem needs a folder of its own under HOME, which CI leaves empty
$(HOME)/.xschem:
	mkdir -p $@

build/xschem:
	mkdir -p $@

build/xschem/%.spice: xschem/%.sch xschem/%.sym | build/xschem $(HOME)/.xschem
	@echo "netlist $*"
	$(XSCHEM) -l build/xschem/$*.log -o build/xschem $<
	@test -s $@

build/xschem/bonra_lna.spice: xschem/bonra_lna.sch $(CELLS:%=xschem/%.sch) $(CELLS:%=xschem/%.sym) | build/xschem $(HOME)/.xschem
	@echo "netlist bonra_lna"
	$(XSCHEM) -l build/xschem/bonra_lna.log -o build/xschem $<
	@test -s $@

# open the replica loop on the shipped top level
build/xschem/bonra_lna_loop.spice: build/xschem/bonra_lna.spice build/xschem/lna_dac.spice scripts/open_loop.awk
	awk -f scripts/open_loop.awk build/xschem/lna_dac.spice $< > $@

# Verilog-A model compiled by OpenVAF
model: build/model/bonra.osdi

build/model/bonra.osdi: model/bonra.va
	@mkdir -p build/model
	@echo "openvaf bonra"
	@rm -f $@
	openvaf $< -o $@
	@test -s $@

# drawn blocks, each by its own Magic script on the shared drawing procedures
layout: $(DRAWN:%=build/layout/%.gds)

# Magic exits 0 after a script error, so the old GDS is removed first and the new one checked
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	@echo "layout $*"
	@$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { grep -i -B2 -A2 error build/layout/$*.log; exit 1; }

# pictures of the drawn blocks, doc/CELL_layout.png, generated here and committed with the script
layout_png: $(DRAWN:%=build/layout/%.gds)
	$(PNG_PYTHON) scripts/layout_png.py --out doc $^

# series resistance of the drawn cells' nets at tt, written to doc/
series_table: netlists layout
	$(PYTHON) scripts/series_table.py

# every bench at the typical corner, then one table of every row
# signoff sim exits 1 on a missed row too, so the table is printed whatever it holds, and
# the target fails only when the table is missing or a row could not be measured.
typical: netlists layout model
	@rm -rf build/typical
	@signoff sim signoff/bonra.toml $(BENCHES) --corner tt -j 4 --out build/typical || \
	  echo "typical: signoff sim marked some rows, see the table"
	@echo "== every row at tt"
	@cat build/typical/spec/table.md
	@! grep -q "not measured" build/typical/spec/table.md || \
	  { echo "typical: a bench could not run, see the rows marked not measured"; exit 1; }

# settled two-tone record at every corner, written to doc/
twotone: netlists layout model
	$(PYTHON) scripts/twotone_record.py

# datasheet plots and the model's parameters at every corner, written to doc/ and model/
plots: netlists layout
	$(PYTHON) scripts/plots.py

model_library: netlists layout model
	$(PYTHON) scripts/model_library.py

# input 1 dB compression at every corner, written to doc/
compression: netlists layout
	$(PYTHON) scripts/compression_record.py

# short benches at the crossings of the specification's ranges, written to doc/
crossings: netlists layout
	$(PYTHON) scripts/crossings.py

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -v tests

signoff: netlists layout model
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
