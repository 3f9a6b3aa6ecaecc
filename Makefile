#------------------------------------------------------------------------------
# Makefile  build, benches and checks of letdiv
#------------------------------------------------------------------------------

SHELL   := bash
CONFIG  := signoff/letdiv.toml
SIGNOFF ?= signoff
FOLLOW  := bash tools/progress/follow.sh
SIM     := build/signoff/letdiv.sim

.PHONY: all check loop vco divider bias vtune_dac fll_pump model-bench logic bringup plots clean

all: tools

include tools/tools.mk
include tools/plan/plan.mk
include tables/tables.mk
include rtl/rtl.mk
include model/model.mk
include bench/model.mk
include bench/analysis/analysis.mk

#------------------------------------------------------------------------------
# sign-off
#------------------------------------------------------------------------------

# Only SIGNOFF PASS is signed off; OPEN lists what stands in signoff/pending.
check: tools test-tools test-plan test-analysis model test-model rtl-lint test-reset
	@echo "open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending | sed 's/^/  /'
	$(SIGNOFF) run -j $$(nproc) $(CONFIG)

#------------------------------------------------------------------------------
# single benches at the typical corner
#------------------------------------------------------------------------------

# The long benches print their progress lines while signoff runs them.
loop: tools model
	$(FOLLOW) $(SIM).loop -- $(SIGNOFF) sim $(CONFIG) loop --corner typical

vco:
	$(SIGNOFF) sim $(CONFIG) vco --corner typical

divider: tools
	$(FOLLOW) $(SIM).divider -- $(SIGNOFF) sim $(CONFIG) divider --corner typical --samples 0

bias vtune_dac fll_pump:
	$(SIGNOFF) sim $(CONFIG) $@ --corner typical

model-bench: tools model
	$(FOLLOW) $(SIM).model -- $(SIGNOFF) sim $(CONFIG) model --corner typical

logic: model
	bash bench/logic.sh

#------------------------------------------------------------------------------
# bring-up and plots
#------------------------------------------------------------------------------

bringup: tools
	bash bench/bringup/swap.sh all

plots: tools
	bash doc/plots/make_plots.sh

clean:
	rm -rf build
