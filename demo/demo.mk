# OpenROAD demonstrator of the shtick_hv row (the specification, Proof: "OpenROAD places and
# routes a demonstrator on our rows"). From the repository root:
#     make -f demo/demo.mk demo        (or `include demo/demo.mk` in the Makefile)
# Everything it writes stays in DEMO_DIR, build/demo unless given (DEF, ODB, GDS, CDL,
# reports: never committed); the test session gives a folder of its own.
# Per block: OpenROAD flow (0 DRVs) -> merged GDS -> kit DRC + kit LVS -> OpenSTA tt/ss.
DEMO_BLOCKS ?= row_block row_all zipper_adder4
DEMO_DIR    ?= build/demo
DEMO_PYTHON ?= .venv/bin/python
DEMO_SHTICK ?= .venv/bin/shtick
# the clock port of each clocked block (sta.tcl)
DEMO_CLOCK_zipper_adder4 := mclk
DEMO_CLOCK_row_all := clk
# the 2/3 divider cell's divided clock, a generated clock of its CLK (sta.tcl)
DEMO_GENCLK ?= tspc_div23 CLK CLKOUT
DEMO_LIST   ?= cells/library.list
DEMO_CDLS   := $(addprefix cells/,$(shell sed -n '/^[^\#]/p' $(DEMO_LIST)))
DEMO_CDL    := $(DEMO_DIR)/cells.cdl
DEMO_V      := demo/row_block.v demo/zipper_adder.v
DEMO_KIT    := $(PDK_ROOT)/ihp-sg13g2
DEMO_CELLS  := $(addprefix $(DEMO_DIR)/lib/,$(addsuffix .gds,$(shell \
                 sed -n 's/^\.SUBCKT \([^ ]*\).*/\1/p' $(DEMO_CDLS))))
DEMO_FLOW   := $(DEMO_CDL) demo/flow.tcl demo/params.py lib/shtick_hv.lef lib/shtick_hv_tt_3p30V_25C.lib $(DEMO_V)
export PDK_ROOT ?= /opt/pdk
# parallel width: the one setting (CI: 2), as the top Makefile
export JOBS ?= 2
export PDK := ihp-sg13g2

.PHONY: demo demo-clean
demo: $(foreach b,$(DEMO_BLOCKS),$(DEMO_DIR)/$(b).check.json $(DEMO_DIR)/$(b).sta_tt.json $(DEMO_DIR)/$(b).sta_ss.json $(DEMO_DIR)/$(b).sta_ff.json)
	@$(DEMO_PYTHON) demo/summary.py $(DEMO_DIR) $(DEMO_BLOCKS)

# the cells' hand-written CDL, one file (write_cdl -masters and the block LVS read it)
$(DEMO_CDL): $(DEMO_LIST) $(DEMO_CDLS)
	@mkdir -p $(DEMO_DIR)
	cat $(DEMO_CDLS) > $@

# the cells' GDS, drawn from the CDL (verified by the block's DRC and LVS below); with
# DEMO_FROM=DIR they are taken from an existing `shtick build` of the same list (the test
# session's own fresh build) instead of planning every cell a second time
DEMO_FROM ?=
$(DEMO_DIR)/lib/.built: $(DEMO_LIST) $(DEMO_CDLS)
	@mkdir -p $(DEMO_DIR)/lib
ifeq ($(DEMO_FROM),)
	$(DEMO_SHTICK) build $(DEMO_LIST) --out $(DEMO_DIR)/lib --no-verify > $(DEMO_DIR)/lib.log 2>&1 \
	  || (tail $(DEMO_DIR)/lib.log; false)
else
	cp $(addprefix $(DEMO_FROM)/,$(notdir $(DEMO_CELLS))) $(DEMO_DIR)/lib/
endif
	touch $@
$(DEMO_CELLS): $(DEMO_DIR)/lib/.built

$(DEMO_DIR)/%.def: $(DEMO_FLOW)
	@mkdir -p $(DEMO_DIR)
	DEMO_TOP=$* DEMO_VERILOG="$(DEMO_V)" DEMO_CDL=$(DEMO_CDL) DEMO_OUT=$(DEMO_DIR) DEMO_PY=$(DEMO_PYTHON) \
	  openroad -exit -no_init -threads $(JOBS) demo/flow.tcl > $(DEMO_DIR)/$*.log 2>&1 \
	  || (grep -E 'ERROR|Error' $(DEMO_DIR)/$*.log; false)
	@grep '^DEMO' $(DEMO_DIR)/$*.log

$(DEMO_DIR)/%.gds: $(DEMO_DIR)/%.def $(DEMO_DIR)/lib/.built demo/merge_gds.py
	klayout -zz -r demo/merge_gds.py -rd def=$< -rd top=$* -rd out=$@ -rd lvs_out=$(DEMO_DIR)/lvs_gds/$*.gds \
	  -rd gds="$(DEMO_CELLS)" -rd map=$(DEMO_KIT)/libs.tech/klayout/tech/sg13g2.map \
	  -rd lefs="$(DEMO_KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef $(CURDIR)/lib/shtick_hv.lef"

$(DEMO_DIR)/%.check.json: $(DEMO_DIR)/%.gds demo/check.py
	$(DEMO_PYTHON) demo/check.py $(DEMO_DIR)/$* $(DEMO_CDL) > $(DEMO_DIR)/$*.check.log 2>&1 \
	  || (cat $(DEMO_DIR)/$*.check.log; false)

# OpenSTA per corner: tt and ss for the period, ff (fast, cold) for hold
DEMO_LIB_tt := lib/shtick_hv_tt_3p30V_25C.lib
DEMO_LIB_ss := lib/shtick_hv_ss_3p00V_125C.lib
DEMO_LIB_ff := lib/shtick_hv_ff_3p60V_m40C.lib
define demo_sta
$$(DEMO_DIR)/%.sta_$(1).json: $$(DEMO_DIR)/%.def demo/sta.tcl $$(DEMO_LIB_$(1))
	DEMO_LIB=$$(DEMO_LIB_$(1)) DEMO_VERILOG=$$(DEMO_DIR)/$$*.routed.v DEMO_TOP=$$* DEMO_CLOCK=$$(DEMO_CLOCK_$$*) DEMO_GENCLK="$$(DEMO_GENCLK)" \
	  DEMO_CORNER=$(1) DEMO_OUT=$$(DEMO_DIR) sta -exit -no_init demo/sta.tcl > $$(DEMO_DIR)/$$*.sta_$(1).log 2>&1 \
	  || (cat $$(DEMO_DIR)/$$*.sta_$(1).log; false)
endef
$(foreach c,tt ss ff,$(eval $(call demo_sta,$(c))))

.PRECIOUS: $(DEMO_DIR)/%.def $(DEMO_DIR)/%.gds

demo-clean:
	rm -rf $(DEMO_DIR)

# reports/demo.md and the PNGs of the routed blocks (regenerated, never typed)
DEMO_PNG_BLOCKS ?= zipper_adder4
.PHONY: demo-report
demo-report: demo
	iverilog -o $(DEMO_DIR)/tb_adder lib/shtick_hv.v $(DEMO_DIR)/zipper_adder4.routed.v tests/cases/tb_zipper_adder4.v
	vvp -n $(DEMO_DIR)/tb_adder > $(DEMO_DIR)/zipper_adder4.sim.txt
	$(foreach b,$(DEMO_PNG_BLOCKS),klayout -zz -r demo/render_png.py -rd gds=$(DEMO_DIR)/$(b).gds \
	  -rd lyp=$(DEMO_KIT)/libs.tech/klayout/tech/sg13g2.lyp -rd out=reports/demo_$(b).png -rd width=520 &&) true
	$(DEMO_PYTHON) demo/report.py $(DEMO_DIR) reports/demo.md $(DEMO_BLOCKS)
