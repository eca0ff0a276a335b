# xschem leaf netlists

xschem_makefile := $(lastword $(MAKEFILE_LIST))

XSCHEM ?= xschem
XSCHEM_PDK ?= ihp-sg13g2
XSCHEM_RC ?= $(PDK_ROOT)/$(XSCHEM_PDK)/libs.tech/xschem/xschemrc
XSCHEM_DIR ?= xschem
XSCHEM_BUILD ?= build/xschem
XSCHEM_CELLS := $(sort $(basename $(notdir $(wildcard $(XSCHEM_DIR)/*.sch))))
XSCHEM_NETLISTS := $(XSCHEM_CELLS:%=$(XSCHEM_BUILD)/%.spice)
XSCHEM_IMAGES := $(XSCHEM_CELLS:%=$(XSCHEM_BUILD)/%.png)

# Keep the default goal of a Makefile that includes this one.
xschem_saved_goal := $(.DEFAULT_GOAL)

.PHONY: netlists schematic-images clean-netlists check-pdk

netlists: $(XSCHEM_NETLISTS)
	@missing=0; \
	for cell in $(XSCHEM_CELLS); do \
	  test -s $(XSCHEM_BUILD)/$$cell.spice || { echo "missing netlist $$cell"; missing=1; }; \
	done; \
	test $$missing -eq 0 && echo "netlists: $(words $(XSCHEM_CELLS)) cells in $(XSCHEM_BUILD)"

# check the kit before netlisting
check-pdk:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set. Set it to the folder that holds $(XSCHEM_PDK)."; exit 1; }
	@test -d "$(PDK_ROOT)/$(XSCHEM_PDK)" || { echo "error: PDK_ROOT ($(PDK_ROOT)) does not hold $(XSCHEM_PDK)"; exit 1; }
	@test -f "$(XSCHEM_RC)" || { echo "error: the xschem rc file $(XSCHEM_RC) is not found"; exit 1; }

# The kit rc file reads $PDK, so it is forced to the IHP kit here. top_is_subckt
# writes real .subckt/.ends lines, and xschem exits 1 without a ~/.xschem folder.
$(XSCHEM_BUILD)/%.spice: $(XSCHEM_DIR)/%.sch $(XSCHEM_DIR)/%.sym | check-pdk
	@mkdir -p "$(HOME)/.xschem" $(@D)
	@rm -f $@
	@echo "netlist $*"
	@PDK=$(XSCHEM_PDK) $(XSCHEM) -n -s -q -x --rcfile $(XSCHEM_RC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) $< > $(@D)/$*.log 2>&1 || { cat $(@D)/$*.log; rm -f $@; exit 1; }
	@grep -q '^\.subckt $* ' $@ 2>/dev/null && grep -q '^\.ends' $@ && grep -q '^X' $@ \
	  || { echo "bad netlist $@"; cat $(@D)/$*.log; rm -f $@; exit 1; }
	@! grep 'IS MISSING' $@ || { echo "missing symbol in $<"; rm -f $@; exit 1; }

# Needs xvfb-run, because xschem only draws images with an X display.
schematic-images: $(XSCHEM_IMAGES)

$(XSCHEM_BUILD)/%.png: $(XSCHEM_DIR)/%.sch $(XSCHEM_DIR)/%.sym | check-pdk
	@mkdir -p "$(HOME)/.xschem" $(@D)
	@echo "image $*"
	@printf 'xschem zoom_full\nxschem print png %s 1400 1000\nexit\n' $(abspath $@) > $(@D)/$*.tcl
	@PDK=$(XSCHEM_PDK) xvfb-run -a $(XSCHEM) --rcfile $(XSCHEM_RC) \
	  --tcl 'set dark_colorscheme 0; set undo_type memory' \
	  --script $(abspath $(@D)/$*.tcl) $< < /dev/null > $(@D)/$*.image.log 2>&1
	@test -s $@ || { echo "no image for $*"; cat $(@D)/$*.image.log; exit 1; }

clean-netlists:
	rm -rf $(XSCHEM_BUILD)

ifeq ($(firstword $(MAKEFILE_LIST)),$(xschem_makefile))
.DEFAULT_GOAL := netlists
else
.DEFAULT_GOAL := $(xschem_saved_goal)
endif
