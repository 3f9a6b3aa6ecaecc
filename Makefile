#------------------------------------------------------------------------------
# Makefile  build, benches and checks of letdiv
#------------------------------------------------------------------------------

SHELL   := bash
CONFIG  := signoff/letdiv.toml
SIGNOFF ?= signoff

.PHONY: all check loop vco divider bias vtune_dac fll_pump model-bench logic bringup plots clean

all: tools

include tools/tools.mk
include tables/tables.mk
include rtl/rtl.mk
include model/model.mk
include bench/model.mk

#------------------------------------------------------------------------------
# sign-off
#------------------------------------------------------------------------------

# Only SIGNOFF PASS is signed off; OPEN lists what stands in signoff/pending.
check: tools test-tools model test-model rtl-lint
	@echo "open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending | sed 's/^/  /'
	$(SIGNOFF) run -j $$(nproc) $(CONFIG)

#------------------------------------------------------------------------------
# single benches at the typical corner
#------------------------------------------------------------------------------

loop: tools model
	$(SIGNOFF) sim $(CONFIG) loop --corner typical

vco:
	$(SIGNOFF) sim $(CONFIG) vco --corner typical

divider: tools
	$(SIGNOFF) sim $(CONFIG) divider --corner typical --samples 0

bias vtune_dac fll_pump:
	$(SIGNOFF) sim $(CONFIG) $@ --corner typical

model-bench: tools model
	$(SIGNOFF) sim $(CONFIG) model --corner typical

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
