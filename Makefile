# TAMIS build and test

PYTHON ?= /usr/bin/python3
PYTEST = $(PYTHON) -m pytest -q -n 8 tests
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CORNER ?= tt_1v20_27
CORNERS := tt_1v20_27 ss_1v08_m20 ff_1v32_85
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

LEAVES := tamis_sw tamis_rst tamis_cdac tamis_drv tamis_drvcm tamis_cmp tamis_det tamis_dly
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
CORE := tamis_cmp tamis_det tamis_dly
LAYOUTS := $(CORE:%=build/layout/%.mag)

.PHONY: all netlists layouts core tran test pytest signoff crossings datasheet clean

all: netlists layouts logic-lib

netlists: $(NETLISTS)

# netlist one leaf schematic as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# draw one core cell from its script; the kit's device cells land beside it
layouts: $(LAYOUTS)

build/layout/%.mag: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > $*.log 2>&1
	@tail -1 $@ | grep -q "<< end >>" || { echo "Magic wrote no $@; see $(@D)/$*.log"; exit 1; }

# sign off the drawn core, then rerun the comparator's benches on the extracted cells
core: all
	signoff run signoff/core.toml
	for corner in $(CORNERS); do signoff sim signoff/tamis.toml cmp_noise --corner $$corner || exit 1; done
	signoff sim signoff/tamis.toml cmp_tdec --corner ss_1v08_m20 --at temp=-20,85
	signoff sim signoff/tamis.toml cmp_dr2 --corner ss_1v08_m20
	signoff sim signoff/tamis.toml cmp_offset --corner tt_1v20_27

# picture of the core's layouts from the GDS that Magic writes
doc/core_layout.png: $(LAYOUTS) layout/snapshot.py
	$(PYTHON_EXE) layout/snapshot.py $@ $(LAYOUTS:.mag=.gds)

include logic.mk
include flow/flow.mk

# convert six static inputs at one corner
tran: all
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "error: no corner '$(CORNER)'; the corners are: $(CORNERS)"; exit 2 ;; esac
	signoff sim signoff/tamis.toml tran --corner $(CORNER) --samples 0

# the model's figures at every corner, with and without calibration, over SEEDS draws; a
# missed row still prints every corner, and the target fails at the end
SEEDS ?= 500
.PHONY: cal brute
cal: all
	@mkdir -p build/cal
	@missed=0; for corner in $(CORNERS); do \
	  rm -rf build/cal/$$corner; echo "== model at $$corner, $(SEEDS) draws"; start=$$(date +%s); \
	  MODEL_DRAWS=$(SEEDS) signoff sim signoff/tamis.toml model --corner $$corner --samples 0 -j 1 \
	    --out build/cal/$$corner > build/cal/$$corner.log 2>&1 || missed=1; \
	  grep -E '^(note|sndr_|cal_gain|dnl_|inl_|td_code|window_|retrim|cal_time)' build/cal/$$corner/spec/model/$$corner/command.log \
	    || { cat build/cal/$$corner.log; exit 1; }; \
	  grep '^row' build/cal/$$corner.log; \
	  echo "the bench took $$(($$(date +%s) - start)) s at $$corner"; \
	done; exit $$missed

# one brute-force background calibration a corner, beside the sampled one of the same draw
brute: all
	@mkdir -p build/brute
	@failed=0; for corner in $(CORNERS); do \
	  rm -rf build/brute/$$corner; echo "== brute force at $$corner"; \
	  MODEL_DRAWS=2 signoff sim signoff/tamis.toml model --corner $$corner --samples 0 -j 1 \
	    --out build/brute/$$corner > build/brute/$$corner.log 2>&1; \
	  params=build/brute/$$corner/spec/model/$$corner/params.json; \
	  test -s $$params || { cat build/brute/$$corner.log; exit 1; }; \
	  $(PYTHON) -m model.brute $$params || failed=1; \
	done; exit $$failed

# each block's shortest bench at the crossings of the specification's ranges
CROSSINGS := ss_1v32_m20 ff_1v08_85 ss_1v08_85 ss_bcs_1v08_m20 ff_wcs_1v32_85
CROSSING_BENCHES ?= model sw_ron sw_leak sw_stress x_range cdac_weights drv_settle cmp_tdec cmp_dr2 cmp_noise dly_td pd
CROSSING_DRAWS ?= 200
JOBS ?= 4

crossings: all
	@mkdir -p build/crossings
	@export MODEL_DRAWS=$(CROSSING_DRAWS); for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo $$corner $$bench; done; done | \
	  xargs -P $(JOBS) -n 2 sh -c 'rm -rf build/crossings/$$0/$$1; signoff sim signoff/crossings/crossings.toml $$1 \
	    --corner $$0 --samples 0 --out build/crossings/$$0/$$1 > build/crossings/$$0.$$1.log 2>&1; echo "ran $$1 at $$0"'
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  echo "== $$bench at $$corner"; grep -v '^Not a sign-off' build/crossings/$$corner.$$bench.log; \
	done; done
	@! grep -l 'missed\|not measured\|ERROR' $(foreach c,$(CROSSINGS),$(foreach b,$(CROSSING_BENCHES),build/crossings/$(c).$(b).log))

# datasheet from the figures of the last signoff run
datasheet:
	$(PYTHON) tools/datasheet.py

# the unit tests run beside the sign-off, whose runs leave cores idle near their end; each
# fails the target, and neither hands a make job server to the benches
test: all
	@$(PYTEST) & tests=$$!; \
	$(MAKE) --no-print-directory signoff; signed=$$?; \
	wait $$tests; passed=$$?; \
	echo "pytest exit $$passed, signoff exit $$signed"; \
	[ $$passed = 0 ] && [ $$signed = 0 ]

pytest: all
	$(PYTEST)

# run every configuration whole, side by side, each printed when it ends; only SIGNOFF PASS
# is signed off
signoff: all
	@mkdir -p build
	@pids=""; for config in $(CONFIGS); do \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	failed=0; for pid in $$pids; do \
	  wait $$pid || failed=1; \
	done; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; cat build/$$(basename $$config .toml).signoff.log; \
	done; exit $$failed

clean:
	rm -rf build
