#------------------------------------------------------------------------------
# analysis.mk  tests of the benches' analysis modules
#------------------------------------------------------------------------------

.PHONY: test-analysis

test-analysis:
	@sh tests/run_tool_tests.sh "python3 tests/analysis/run_tests.py"
