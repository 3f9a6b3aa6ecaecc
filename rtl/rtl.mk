#------------------------------------------------------------------------------
# rtl.mk  lint, synthesis check and reset test of the control logic
#------------------------------------------------------------------------------

# Keep the including Makefile's default goal.
RTL_SAVED_GOAL := $(.DEFAULT_GOAL)

# The plan package comes first, before the modules that import it.
RTL_PACKAGE := rtl/letdiv_plan_pkg.sv
RTL_SOURCES := $(RTL_PACKAGE) $(filter-out $(RTL_PACKAGE),$(sort $(wildcard rtl/*.sv)))
RTL_TOP     := letdiv_control
RTL_BUILD   := build/rtl

# Any latch left after synthesis fails the check.
RTL_LATCHES := t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$_DLATCH_* t:$$_DLATCHSR_*

.PHONY: rtl-lint reset test-reset

rtl-lint:
	@test -n "$(RTL_SOURCES)" || { echo "rtl-lint: no sources in rtl/" >&2; exit 1; }
	verilator --lint-only -Wall --top-module $(RTL_TOP) $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	TMPDIR=/tmp yosys -q -l $(RTL_BUILD)/synth.log \
	    -p 'read_slang $(RTL_SOURCES); synth -top $(RTL_TOP); select -assert-none $(RTL_LATCHES); stat'

reset:
	bash bench/reset.sh --strict

# the reset test must pass here and fail on each deliberate test bug
test-reset:
	@sh tests/run_tool_tests.sh "bash tests/reset/run_faults.sh"

.DEFAULT_GOAL := $(RTL_SAVED_GOAL)
