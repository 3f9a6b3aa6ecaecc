#------------------------------------------------------------------------------
# plan.mk  frequency plan constants and their check
#------------------------------------------------------------------------------

# Keep the including Makefile's default goal.
PLAN_SAVED_GOAL := $(.DEFAULT_GOAL)

PLAN_FILES := rtl/letdiv_plan_pkg.sv model/plan.h bench/analysis/plan.py bench/plan.spice

.PHONY: plan test-plan

plan:
	python3 tools/plan/generate.py

test-plan:
	@sh tests/run_tool_tests.sh "bash tests/plan/run.sh"

.DEFAULT_GOAL := $(PLAN_SAVED_GOAL)
