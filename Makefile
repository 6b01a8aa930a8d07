# labscaledloop: `make` builds the default kit's layouts and checks them; `make test` is what CI runs.
KIT ?= sky130
VENV := build/venv
PYTHON := $(VENV)/bin/python
KITS := $(sort $(basename $(notdir $(wildcard kits/*.tcl))))

# Refuse an unknown kit before any work
ifneq ($(words $(KIT)) $(filter $(KIT),$(KITS)),1 $(KIT))
$(error unknown kit '$(KIT)' (no kits/$(KIT).tcl); the kits are: $(KITS))
endif
MAGICRC = $(PDK_ROOT)/$(shell tclsh checks/kitfacts.tcl $(KIT) magicrc)
# One thread per process: runs share the cores, and numerical results do not depend on the thread count.
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1

# Test cells: one script each under layout/cells, which declares on a '# structure:' line what the
# structure check expects in it.
CELLS := $(sort $(basename $(notdir $(wildcard layout/cells/*.tcl))))
structure_expects = $(shell sed -n 's/^\# structure: *//p' layout/cells/$(1).tcl)

GDS = $(CELLS:%=build/$(KIT)/gds/%.gds)
# Every cell depends on the whole library: its primitives, its blocks, the kit and the sizes.
LAYOUT_SOURCES = layout/lsl.tcl $(wildcard layout/prim/*.tcl) $(wildcard layout/blocks/*.tcl) kits/$(KIT).tcl \
	design/$(KIT)/sizes.tcl

.PHONY: all layout check-drc check-structure signoff test pytest venv clean pictures lvs-klayout study study-check \
	schematics schematics-check benches benches-check settle-check ota-plots cmfb-start-check datasheets
all: study layout check-drc check-structure

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

layout: $(GDS)

build/$(KIT)/gds/%.gds: layout/cells/%.tcl layout/build.tcl $(LAYOUT_SOURCES)
	@mkdir -p $(@D) build/$(KIT)/log
	LSL_KIT=$(KIT) LSL_CELL=$* LSL_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl \
		> build/$(KIT)/log/$*.layout.log 2>&1 || { grep -A8 'lsl: build' build/$(KIT)/log/$*.layout.log; rm -f $@ $(@:.gds=.drc); exit 1; }

# Magic's DRC of every built cell, from the report beside each GDS; it stands in where the kit's
# KLayout deck that signoff runs misses a rule.
check-drc: layout
	bash checks/magic_drc.sh $(KIT) $(CELLS)

check-structure: venv layout
	@status=0; $(foreach c,$(CELLS),echo "== $(c) ($(KIT))"; \
		$(PYTHON) checks/structure.py --kit $(KIT) --gds build/$(KIT)/gds/$(c).gds --cell $(c) $(call structure_expects,$(c)) || status=1;) \
		exit $$status

signoff: layout
	signoff run signoff/primitives-$(KIT).toml

# The kit's own KLayout LVS deck on the test cells, a second opinion beside signoff's Magic and netgen.
lvs-klayout: layout
	bash checks/lvs_klayout.sh $(KIT) $(CELLS)

# Small views of every test cell on every kit for doc/ (generated; doc/pictures.py writes them).
pictures: venv
	@for k in $(KITS); do $(MAKE) --no-print-directory KIT=$$k layout || exit 1; done
	$(PYTHON) doc/pictures.py doc/img $(foreach k,$(KITS),$(CELLS:%=build/$(k)/gds/%.gds))

# The coefficient study: design/<kit>/coefficients.toml and doc/study.md (generated, committed).
study: venv
	PYTHONPATH=. $(PYTHON) -m study.report

# The committed study files are what the study writes now, byte for byte.
study-check: venv
	rm -rf build/study
	PYTHONPATH=. $(PYTHON) -m study.report build/study
	cmp build/study/doc/study.md doc/study.md
	$(foreach k,$(KITS),cmp build/study/design/$(k)/coefficients.toml design/$(k)/coefficients.toml &&) true

# Second simulations and hand checks of the OTA benches at tt on the schematic: the three benches run by
# signoff sim through benches/signoff_sim.py, then benches/ota_checks.py's own decks against their figures.
# signoff_sim.py removes the benches' earlier runs first, and takes a run whose row is missed (signoff's
# exit 1) only when the bench printed every figure; a missing signoff, a crash or no figures fail.
.PHONY: ota-checks
ota-checks: venv
	$(PYTHON) benches/signoff_sim.py signoff/dsm2-$(KIT).toml --corner tt --schematic ota_op ota_loop ota_noise
	$(PYTHON) benches/ota_checks.py --config dsm2-$(KIT) --corner tt

# Cell schematics: xschem/<cell>.sch netlisted into design/<kit>/<cell>.spice (generated, committed), the
# kit's models and sizes read through xschem/xschemrc. Test benches: xschem/tb_<bench>.sch netlisted into
# benches/<bench>.sp, one deck for every kit (xschem/README.md).
CELL_SCHEMATICS := $(filter-out tb_%,$(sort $(basename $(notdir $(wildcard xschem/*.sch)))))
BENCH_SCHEMATICS := $(patsubst tb_%,%,$(filter tb_%,$(sort $(basename $(notdir $(wildcard xschem/*.sch))))))

schematics:
	@for c in $(CELL_SCHEMATICS); do bash xschem/netlist.sh cell $(KIT) $$c design/$(KIT)/$$c.spice || exit 1; done

benches:
	@for b in $(BENCH_SCHEMATICS); do bash xschem/netlist.sh bench $(KIT) $$b benches/$$b.sp || exit 1; done

# The committed netlists and decks are what the schematics give now, on every kit.
schematics-check:
	bash xschem/check.sh schematics

benches-check:
	bash xschem/check.sh benches

# The settling bench's second simulation: the first integrator's settling against the single-pole
# prediction from its loop gain, at the typical corner on the schematics; decks and logs in build/settle_check/.
settle-check: venv
	$(PYTHON) benches/settle_check.py --kit $(KIT) --out build/settle_check/$(KIT)

# The CMFB start bench's hand check at the typical corner on the extracted cells: the bench run by signoff sim
# through benches/signoff_sim.py, as for ota-checks, then benches/cmfb_start_check.py against a charge-sharing
# estimate of its count from VCMFB at VDD.
cmfb-start-check: venv layout
	$(PYTHON) benches/signoff_sim.py signoff/dsm2-$(KIT).toml --corner tt cmfb_start
	$(PYTHON) benches/cmfb_start_check.py --config dsm2-$(KIT) --corner tt

# The OTA datasheet's plots from the extracted cells (doc/img/ota_*-<kit>.png, generated, committed): the
# loop gain at tt and the first integrator's steps at SETTLE_PLOT_CORNER, the corner of the worst
# step-dependent error; the two benches run by signoff sim through benches/signoff_sim.py, as for ota-checks,
# then doc/ota_plots.py exports their waveforms.
SETTLE_PLOT_CORNER ?= ff_hot
ota-plots: venv layout
	$(PYTHON) benches/signoff_sim.py signoff/dsm2-$(KIT).toml --corner tt ota_loop
	$(PYTHON) benches/signoff_sim.py signoff/dsm2-$(KIT).toml --corner $(SETTLE_PLOT_CORNER) ota_settle
	$(PYTHON) doc/ota_plots.py --kit $(KIT) --corner tt --settle-corner $(SETTLE_PLOT_CORNER)

# The OTA's CACE datasheet (doc/cace/<kit>/, generated, committed): CACE runs the OTA benches' schematics at
# the locked corners on the schematic netlists, at most three ngspice runs at a time; cace/datasheet.py writes
# CACE's inputs and runs under build/cace/<kit>/. A missing CACE, a crashed run or a plot not drawn fails;
# a missed bound is reported in the datasheet.
datasheets: venv
	$(PYTHON) cace/datasheet.py --kit $(KIT) --jobs 3

pytest: venv
	$(PYTHON) -m pytest -q tests

# Every signoff configuration (locked limits files are included by them, not run alone).
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: pytest study-check schematics-check benches-check
	@for k in $(KITS); do $(MAKE) --no-print-directory KIT=$$k check-drc check-structure || exit 1; done
	$(MAKE) --no-print-directory KIT=sg13g2 lvs-klayout
	@for c in $(CONFIGS); do signoff run $$c || exit 1; done
	signoff lock

clean:
	rm -rf build
