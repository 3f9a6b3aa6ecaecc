#------------------------------------------------------------------------------
# model.mk  loop model, its tests and the logic bench
#------------------------------------------------------------------------------

# Keep the including Makefile's default goal.
MODEL_SAVED_GOAL := $(.DEFAULT_GOAL)

CXX            ?= g++
VERILATOR      ?= verilator
MODEL_CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra

MODEL_BIN      := build/bin
MODEL_OBJ      := build/obj/model
MODEL_TEST_BIN := build/tests/bin
VERILATED_DIR  := build/obj/verilated
VERILATOR_ROOT_DIR = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)

#------------------------------------------------------------------------------
# Verilated control logic
#------------------------------------------------------------------------------

RTL_SOURCES     := rtl/letdiv_plan_pkg.sv $(filter-out rtl/letdiv_plan_pkg.sv,$(sort $(wildcard rtl/*.sv)))
VERILATED_LIBS  := $(VERILATED_DIR)/libVletdiv_control.a $(VERILATED_DIR)/libverilated.a
VERILATED_STAMP := $(VERILATED_DIR)/.built

# Warnings are the RTL's own lint, so they do not stop the model's build.
$(VERILATED_STAMP): $(RTL_SOURCES)
	@rm -rf $(VERILATED_DIR)
	@mkdir -p $(VERILATED_DIR)
	$(VERILATOR) --cc $(RTL_SOURCES) --top-module letdiv_control -Wno-fatal \
	    -Mdir $(VERILATED_DIR) --build -j 1 \
	    -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" > $(VERILATED_DIR)/verilator.log 2>&1 || \
	    { cat $(VERILATED_DIR)/verilator.log; exit 1; }
	@touch $@

#------------------------------------------------------------------------------
# programs
#------------------------------------------------------------------------------

MODEL_CORE_SOURCES := model/params.cpp model/plant.cpp model/linear.cpp
MODEL_CORE_OBJECTS := $(MODEL_CORE_SOURCES:model/%.cpp=$(MODEL_OBJ)/%.o)
MODEL_LOOP_OBJECTS := $(MODEL_OBJ)/loop.o

LETDIV_MODEL := $(MODEL_BIN)/letdiv-model
LOGIC_BENCH  := $(MODEL_BIN)/letdiv-logic-bench
MODEL_TEST   := $(MODEL_TEST_BIN)/model-test

VERILATED_FLAGS = -isystem $(VERILATED_DIR) -isystem $(VERILATOR_ROOT_DIR)/include \
                  -isystem $(VERILATOR_ROOT_DIR)/include/vltstd

.PHONY: model test-model logic-bench

model: $(LETDIV_MODEL)

logic-bench: $(LOGIC_BENCH)

$(MODEL_CORE_OBJECTS): $(MODEL_OBJ)/%.o: model/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) -MMD -MP -c $< -o $@

$(MODEL_OBJ)/loop.o $(MODEL_OBJ)/main.o: $(MODEL_OBJ)/%.o: model/%.cpp $(VERILATED_STAMP)
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) $(VERILATED_FLAGS) -MMD -MP -c $< -o $@

$(MODEL_OBJ)/logic_bench.o: tests/logic/logic_bench.cpp $(VERILATED_STAMP)
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) $(VERILATED_FLAGS) -MMD -MP -c $< -o $@

$(LETDIV_MODEL): $(MODEL_OBJ)/main.o $(MODEL_LOOP_OBJECTS) $(MODEL_CORE_OBJECTS) $(VERILATED_STAMP)
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) $(filter %.o,$^) $(VERILATED_LIBS) -pthread -o $@

$(LOGIC_BENCH): $(MODEL_OBJ)/logic_bench.o $(MODEL_LOOP_OBJECTS) $(MODEL_CORE_OBJECTS) $(VERILATED_STAMP)
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) $(filter %.o,$^) $(VERILATED_LIBS) -pthread -o $@

$(MODEL_TEST): tests/model/test_model.cpp $(MODEL_CORE_OBJECTS)
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) -MMD -MP -MF $(MODEL_OBJ)/model-test.d $(filter %.cpp %.o,$^) -o $@

#------------------------------------------------------------------------------
# tests
#------------------------------------------------------------------------------

test-model: $(MODEL_TEST) $(LETDIV_MODEL)
	@sh tests/run_tool_tests.sh "$(MODEL_TEST)" "bash tests/model/cli.sh $(LETDIV_MODEL)"

-include $(MODEL_CORE_OBJECTS:.o=.d) $(MODEL_OBJ)/loop.d $(MODEL_OBJ)/main.d \
         $(MODEL_OBJ)/logic_bench.d $(MODEL_OBJ)/model-test.d

.DEFAULT_GOAL := $(MODEL_SAVED_GOAL)
