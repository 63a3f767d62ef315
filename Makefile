# ------------------------------------------------------------------
# Makefile    builds and checks the ivsleep library
# ------------------------------------------------------------------
# make          every view of the library, into build/
# make lib      characterises the extracted cells into build/lib and build/verilog
# make block    places and routes the power-gated block into build/block
# make check    views, extraction, Liberty, block, tests and the whole sign-off run
# make update   copies the built views over the committed ones
# make kit      extracts and characterises the kit's flops into build/kit

CELLS   := ivsleep_tap ivsleep_header_8 ivsleep_headerhvt_8 ivsleep_ssinv_8 ivsleep_aobuf_8 \
           ivsleep_retdff_1 ivsleep_discharge_1 ivsleep_fill_1 ivsleep_fill_4
PYTHON  ?= python3
MAGIC   := magic -dnull -noconsole -rcfile tech/ivsleep.magicrc
SIGNOFF := signoff/ivsleep.toml
comma   := ,
space   := $(empty) $(empty)
TIMED   := tech/timed.sh
BLOCK   := build/block
LYP     := $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyp
CORNERS := tt_025C_1v80 ss_100C_1v60
TYPICAL := tt_025C_1v80
JOBS    ?= $(shell nproc)
KIT     := sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__sdfbbp_1
KIT_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
KIT_RUN := magic -dnull -noconsole -rcfile $(CURDIR)/tech/ivsleep.magicrc

.PHONY: all views setup template mag gds lef spice extract lib kit kit-update block block-flow test signoff check \
        cycle-times update clean

all: setup views

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'

# ---- views -------------------------------------------------------
views: template mag gds lef spice build/spec/ivsleep.spec.toml build/benches/power_cycle.sp

template:
	$(PYTHON) -m ivsleep.template tcl template/ivsleep_16t.yaml build/template/ivsleep_16t.tcl
	$(PYTHON) -m ivsleep.template site-lef template/ivsleep_16t.yaml build/tech/ivsleep_16t.lef

# A generator that fails leaves no file, so an old one is removed first.
mag: template
	@for cell in $(CELLS); do \
	    rm -f build/mag/$$cell.mag; \
	    $(MAGIC) cells/$$cell/$$cell.tcl > build/mag.$$cell.log 2>&1 || exit 1; \
	    test -s build/mag/$$cell.mag || { echo "no layout for $$cell, see build/mag.$$cell.log"; exit 1; }; \
	done

# One Magic run for each cell, writing build/VIEW/CELL.VIEW
define magic_view
	@for cell in $(CELLS); do \
	    rm -f build/$(1)/$$cell.$(1); \
	    CELL=$$cell VIEW=$(1) $(MAGIC) tech/write.tcl > build/$(1).$$cell.log 2>&1 || exit 1; \
	    test -s build/$(1)/$$cell.$(1) || { echo "no $(1) view of $$cell, see build/$(1).$$cell.log"; exit 1; }; \
	done
endef

gds: mag
	$(call magic_view,gds)

lef: mag
	$(call magic_view,lef)

spice:
	@for cell in $(CELLS); do sh tech/netlist.sh $$cell build/spice || exit 1; done

build/spec/ivsleep.spec.toml: spec.yaml ivsleep/spec.py
	@mkdir -p build/spec
	$(PYTHON) -m ivsleep.spec spec.yaml $@

build/benches/power_cycle.sp: block/ivsleep_block.v ivsleep/powercycle.py \
                              ivsleep/templates/power_cycle.sp.j2 $(wildcard cells/*/*.yaml)
	@mkdir -p build/benches
	$(PYTHON) -m ivsleep.powercycle block/ivsleep_block.v --out $@

# ---- characterisation --------------------------------------------
# Every cell at every corner on the extracted netlists, then one
# Liberty file a corner, and the Verilog models from the typical one.
lib:
	@rm -rf build/char build/lib build/verilog
	@for corner in $(CORNERS); do \
	    for cell in $(CELLS); do \
	        $(PYTHON) -m ivsleep.characterise --cell $$cell --netlist build/extracted/$$cell.spice \
	            --corner $$corner -j $(JOBS) || exit 1; \
	    done; \
	    $(PYTHON) -m ivsleep.liberty --corner $$corner --cells $(subst $(space),$(comma),$(CELLS)) \
	        --out build/lib/ivsleep__$$corner.lib || exit 1; \
	done
	$(PYTHON) -m ivsleep.verilog build/lib/ivsleep__$(TYPICAL).lib --descriptions 'cells/{cell}/{cell}.yaml' \
	    --out build/verilog

# ---- kit flops ---------------------------------------------------
# The kit's flops, extracted as the library's cells are and run through
# the same characteriser, for section 6 of doc/characterisation.rst.
# Outside make check; kit-update copies the Liberty files into kit/.
# sdfbbp_1 needs up to 0.96 ns of D setup at ss by the kit's Liberty, so
# D moves 2 ns before each clock edge instead of the default 0.5 ns. With
# 1.5 ns on D its hold there lies below the default search's -1 ns, so the
# search spans 6 ns, in steps of 2.9 ps against 1.2 ps.
KIT_LEAD   := 2e-9
KIT_SEARCH := --search-low=-3e-9 --search-high=3e-9

kit:
	@rm -rf build/kit
	@for cell in $(KIT); do \
	    mkdir -p build/kit/magic/$$cell build/kit/extracted; \
	    (cd build/kit/magic/$$cell && CELL=$$cell $(KIT_RUN) $(CURDIR)/kit/extract.tcl \
	        > extract.log 2>&1) || exit 1; \
	    grep -q '^EXTRACTED' build/kit/magic/$$cell/extract.log && test -s build/kit/magic/$$cell/$$cell.spice \
	        || { echo "kit: no netlist of $$cell, see build/kit/magic/$$cell/extract.log"; exit 1; }; \
	    cp build/kit/magic/$$cell/$$cell.spice build/kit/extracted/$$cell.spice; \
	done
	@for corner in $(CORNERS); do \
	    for cell in $(KIT); do \
	        $(PYTHON) -m ivsleep.characterise --cell $$cell --netlist build/kit/extracted/$$cell.spice \
	            --describe kit/$$cell.yaml --corner $$corner --out build/kit/char/$$corner/$$cell.json \
	            --lead $(KIT_LEAD) $(KIT_SEARCH) -j $(JOBS) || exit 1; \
	    done; \
	    $(PYTHON) -m ivsleep.liberty --origin kit --corner $$corner --cells $(subst $(space),$(comma),$(KIT)) \
	        --results 'build/kit/char/{corner}/{cell}.json' --describe 'kit/{cell}.yaml' --lef $(KIT_LEF) \
	        --out build/kit/kit_flops__$$corner.lib || exit 1; \
	done

kit-update:
	@for corner in $(CORNERS); do \
	    test -s build/kit/kit_flops__$$corner.lib || { echo "kit-update: run make kit first"; exit 1; }; \
	    cp build/kit/kit_flops__$$corner.lib kit/; \
	done

# ---- block -------------------------------------------------------
# Netlist, place and route, GDS from the cells' own layouts, figures
# and a picture. Each step's log is in build/block. block-flow runs on
# views already built.
block: views
	@$(MAKE) --no-print-directory block-flow

block-flow:
	@rm -rf $(BLOCK) && mkdir -p $(BLOCK)
	$(PYTHON) -m ivsleep.block block/block.yaml $(BLOCK)/ivsleep_block.v \
	    --plain $(BLOCK)/ivsleep_block_plain.v
	@openroad -exit -no_init block/flow.tcl > $(BLOCK)/flow.log 2>&1 \
	    || { tail -20 $(BLOCK)/flow.log; echo "block: flow failed, see $(BLOCK)/flow.log"; exit 1; }
	@grep '^flow:' $(BLOCK)/flow.log
	@$(MAGIC) block/gds.tcl > $(BLOCK)/gds.log 2>&1 \
	    || { tail -20 $(BLOCK)/gds.log; echo "block: GDS failed, see $(BLOCK)/gds.log"; exit 1; }
	$(PYTHON) -m ivsleep.blockreport block/block.yaml $(BLOCK)/ivsleep_block.def --out $(BLOCK)/report.txt
	@klayout -zz -r block/picture.py -rd gds=$(BLOCK)/ivsleep_block.gds \
	    -rd png=$(BLOCK)/ivsleep_block.png -rd lyp=$(LYP) > $(BLOCK)/picture.log 2>&1 \
	    || { cat $(BLOCK)/picture.log; exit 1; }
	@cat $(BLOCK)/stages.txt

# ---- checks ------------------------------------------------------
extract: views
	signoff extract $(SIGNOFF)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(SIGNOFF)

check: setup
	@$(TIMED) views   $(MAKE) --no-print-directory views
	@$(TIMED) extract $(MAKE) --no-print-directory extract
	@$(TIMED) lib     $(MAKE) --no-print-directory lib
	@$(TIMED) block   $(MAKE) --no-print-directory block-flow
	@$(TIMED) pytest  $(MAKE) --no-print-directory test
	@$(TIMED) signoff $(MAKE) --no-print-directory signoff
	@cat build/stages.txt
	@$(MAKE) --no-print-directory cycle-times

# Transient time of each power cycle run that signoff made
cycle-times:
	@set -- build/signoff/ivsleep/spec/power_cycle/*/run.log; \
	test -f "$$1" || { echo "power_cycle: no run log under build/signoff"; exit 1; }; \
	for log in "$$@"; do \
	    seconds=$$(sed -n 's/^Total analysis time (seconds) = //p' $$log); \
	    test -n "$$seconds" || { echo "power_cycle: no time in $$log"; exit 1; }; \
	    printf 'power_cycle %-30s %6.1f s\n' $$(basename $$(dirname $$log)) $$seconds; \
	done

# ---- committed views ---------------------------------------------
update: views
	cp build/tech/ivsleep_16t.lef tech/ivsleep_16t.lef
	cp build/spec/ivsleep.spec.toml signoff/ivsleep.spec.toml
	cp build/benches/power_cycle.sp benches/power_cycle.sp
	$(PYTHON) -m ivsleep.block block/block.yaml block/ivsleep_block.v
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	@for cell in $(CELLS); do \
	    cp build/mag/$$cell.mag cells/$$cell/$$cell.mag; \
	    cp build/lef/$$cell.lef lef/$$cell.lef; \
	done

clean:
	rm -rf build
