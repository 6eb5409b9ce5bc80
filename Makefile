export PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH ?= tclsh

CELLS := $(sort $(basename $(notdir $(wildcard cells/*.tcl))))
BLOCKS := bias_tree balun balun_uncomp
LIBRARY := $(wildcard lib/*.tcl lib/tech/*.tcl)

.PHONY: all cells blocks check test signoff cell_extracted wire_resistance lock clean
.DELETE_ON_ERROR:

all: cells blocks
	@$(TCLSH) scripts/cell_table.tcl $(CELLS)

cells: $(CELLS:%=build/mag/%.mag)

blocks: $(BLOCKS:%=build/mag/%.mag)

# one magic run writes the layout, the subcircuit and the report together
build/mag/%.mag: cells/%.tcl $(LIBRARY) scripts/build_cell.tcl
	@mkdir -p build/log
	@CELL=$* $(MAGIC) scripts/build_cell.tcl > build/log/$*.build.log 2>&1 \
		|| { grep -h "^$*:" build/log/$*.build.log >&2; exit 1; }
	@echo "built $*"

# the compensation takes its unit counts from the sizing script's file
build/mag/mim_compensation.mag: design/balun/sizes.tcl

BIAS_CELLS := mirror_reference res_vcm mirror_pfet mirror_cascode_bias \
	mirror_tail_converter mirror_tail_buffer mim_tail_bias

build/mag/bias_tree.mag: design/bias/bias_tree.tcl $(LIBRARY) $(BIAS_CELLS:%=build/mag/%.mag)
	@mkdir -p build/log
	@$(MAGIC) design/bias/bias_tree.tcl > build/log/bias_tree.build.log 2>&1 \
		|| { grep -h "^bias_tree:" build/log/bias_tree.build.log >&2; exit 1; }
	@echo "built bias_tree"

BALUN_CELLS := res_input_bias mim_compensation pair_converter res_load_converter \
	mim_coupling res_gate_bias pair_buffer res_load_buffer mim_decoupling

# one magic run draws both blocks from the same floorplan
build/mag/balun.mag build/mag/balun_uncomp.mag &: design/balun/balun.tcl $(LIBRARY) \
		build/mag/bias_tree.mag $(BALUN_CELLS:%=build/mag/%.mag)
	@mkdir -p build/log
	@$(MAGIC) design/balun/balun.tcl > build/log/balun.build.log 2>&1 \
		|| { grep -h "^balun" build/log/balun.build.log >&2; exit 1; }
	@echo "built balun and balun_uncomp"

build/check/%/flat.done: build/mag/%.mag scripts/flatten.tcl
	@mkdir -p build/log
	@CELL=$* $(MAGIC) scripts/flatten.tcl > build/log/$*.flatten.log 2>&1 \
		|| { grep -h "^$*:" build/log/$*.flatten.log >&2; exit 1; }
	@touch $@

check: $(CELLS:%=build/check/%/flat.done) $(BLOCKS:%=build/check/%/flat.done)
	@$(TCLSH) scripts/check_layout.tcl $(CELLS) $(BLOCKS)

# the tests also run the layout checks on one real cell, the bias tree and the balun
test: build/check/pair_ratio/flat.done build/check/bias_tree/flat.done build/check/balun/flat.done
	@$(TCLSH) tests/all.tcl

signoff: cells blocks
	signoff run signoff/keaprim.toml

# A design study outside CI: the balun with every library cell extracted,
# at the six points without mismatch. SCHEMATIC_CELLS keeps the cells it
# names on their schematic. signoff sim exits non-zero on a
# missed row as well as on a failed run, so every bench runs before the
# target fails.
STUDY_BENCHES := op ac balance_uncomp balance

cell_extracted: cells
	$(TCLSH) scripts/cell_extracted.tcl $(if $(SCHEMATIC_CELLS),-schematic "$(SCHEMATIC_CELLS)")
	@failed=""; for bench in $(STUDY_BENCHES); do \
		signoff sim signoff/cell_extracted.toml $$bench --samples 0 > build/cell_extracted/$$bench.txt 2>&1 \
			|| failed="$$failed $$bench"; \
		cat build/cell_extracted/$$bench.txt; \
	done; \
	if [ -n "$$failed" ]; then echo "missed a row or failed:$$failed" >&2; exit 1; fi

# A study outside CI: the balun extracted with wire resistance, the
# resistance from each output pin to its drains and to its load, and the
# ac bench at tt, 65 C.
ROUTES := outp outn

wire_resistance: blocks
	rm -f build/extracted/balun.spice
	signoff extract signoff/wire_resistance.toml balun
	@mkdir -p build/wire_resistance
	mv build/extracted/balun.spice build/wire_resistance/balun.spice
	@for net in $(ROUTES); do for kind in fet resistor; do \
		$(TCLSH) scripts/route_resistance.tcl build/wire_resistance/balun.spice balun $$net $$kind || exit 1; \
	done; done
	signoff sim signoff/wire_resistance.toml ac --corner tt --at temp=65 --samples 0

lock:
	cp ../shared/lock/signoff/keaprim.limits.toml signoff/keaprim.limits.toml

clean:
	rm -rf build
