#------------------------------------------------------------------------------
# tools.mk  build and test rules for the measurement tools
#------------------------------------------------------------------------------

# Keep the including Makefile's default goal.
TOOLS_SAVED_GOAL := $(.DEFAULT_GOAL)

CXX            ?= g++
TOOLS_CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra

TOOLS_BIN      := build/bin
TOOLS_OBJ      := build/obj/tools
TOOLS_TEST_BIN := build/tests/bin
TOOLS_SCRATCH  := build/tests/measure

#------------------------------------------------------------------------------
# programs
#------------------------------------------------------------------------------

MEASURE_SOURCES := tools/measure/parse.cpp tools/measure/wrdata.cpp \
                   tools/measure/edges.cpp tools/measure/options.cpp \
                   tools/measure/commands.cpp tools/measure/main.cpp
MEASURE_OBJECTS := $(MEASURE_SOURCES:tools/measure/%.cpp=$(TOOLS_OBJ)/measure/%.o)

LETDIV_MEASURE  := $(TOOLS_BIN)/letdiv-measure
STROBE_TEST     := $(TOOLS_BIN)/strobe-code-test
MEASURE_TEST    := $(TOOLS_TEST_BIN)/measure-test

TOOLS_DEPENDS := $(MEASURE_OBJECTS:.o=.d) $(TOOLS_OBJ)/strobe-code-test.d \
                 $(TOOLS_OBJ)/measure-test.d

.PHONY: tools test-tools

tools: $(LETDIV_MEASURE) $(STROBE_TEST)

$(TOOLS_OBJ)/measure/%.o: tools/measure/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(TOOLS_CXXFLAGS) -MMD -MP -c $< -o $@

$(LETDIV_MEASURE): $(MEASURE_OBJECTS)
	@mkdir -p $(@D)
	$(CXX) $(TOOLS_CXXFLAGS) $^ -o $@

$(STROBE_TEST): tests/strobe/test_strobe_codes.cpp
	@mkdir -p $(@D) $(TOOLS_OBJ)
	$(CXX) $(TOOLS_CXXFLAGS) -MMD -MP -MF $(TOOLS_OBJ)/strobe-code-test.d $< -o $@

$(MEASURE_TEST): tests/measure/test_measure.cpp
	@mkdir -p $(@D) $(TOOLS_OBJ)
	$(CXX) $(TOOLS_CXXFLAGS) -MMD -MP -MF $(TOOLS_OBJ)/measure-test.d $< -o $@

#------------------------------------------------------------------------------
# tests
#------------------------------------------------------------------------------

test-tools: $(LETDIV_MEASURE) $(STROBE_TEST) $(MEASURE_TEST)
	@mkdir -p $(TOOLS_SCRATCH)
	@sh tests/run_tool_tests.sh "$(STROBE_TEST)" \
		"$(MEASURE_TEST) $(LETDIV_MEASURE) $(TOOLS_SCRATCH)" \
		"bash tests/cases/vco_sweep/run.sh" \
		"bash tests/cases/vtune_dac/run.sh" \
		"bash tests/cases/start_state/run.sh" \
		"python3 tables/mismatch.py --self-test"

-include $(TOOLS_DEPENDS)

.DEFAULT_GOAL := $(TOOLS_SAVED_GOAL)
