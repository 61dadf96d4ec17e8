# C++ model around the Verilated logic, its tests and the logic bench (included by the top Makefile)

MODEL_BUILD := build/model
MODEL_RTL ?= $(wildcard rtl/*.sv)
VERILATOR ?= verilator
MODEL_CXX ?= g++
MODEL_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -MMD -MP
# no -march=native anywhere, because gcc 12 miscompiles under it on some hosts
MODEL_OPT := OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2
MODEL_VROOT = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)

MODEL_CORE := params stimulus frontend phase lane eye trace
MODEL_LOOP := logic session cli
MODEL_CORE_OBJ := $(MODEL_CORE:%=$(MODEL_BUILD)/%.o)
MODEL_LOOP_OBJ := $(MODEL_LOOP:%=$(MODEL_BUILD)/%.o)
MODEL_TEST_SRC := $(wildcard model/tests/*.cpp)
MODEL_TEST_OBJ := $(MODEL_TEST_SRC:model/tests/%.cpp=$(MODEL_BUILD)/tests/%.o)

# both rates' tops, each Verilated into its own folder and linked into the same programs
MODEL_TOPS := logic deser logic32 deser32
MODEL_TOP_LIBS := $(foreach top,$(MODEL_TOPS),$(MODEL_BUILD)/obj/$(top)/libVquelor_$(top).a)
MODEL_LOGIC_LIBS := $(MODEL_BUILD)/obj/logic/libVquelor_logic.a $(MODEL_BUILD)/obj/logic32/libVquelor_logic32.a
MODEL_RUNTIME := $(MODEL_BUILD)/obj/logic/libverilated.a
MODEL_INCLUDES = -Imodel $(MODEL_TOPS:%=-I$(MODEL_BUILD)/obj/%) \
  -isystem $(MODEL_VROOT)/include -isystem $(MODEL_VROOT)/include/vltstd

.PHONY: model model-test logic-bench logic-bench32

model: $(MODEL_BUILD)/quelor_model $(MODEL_BUILD)/logic_bench

define MODEL_TOP_RULE
$(MODEL_BUILD)/obj/$(1)/libVquelor_$(1).a: $(MODEL_RTL)
	rm -rf $(MODEL_BUILD)/obj/$(1) && mkdir -p $(MODEL_BUILD)/obj/$(1)
	$(VERILATOR) --cc --quiet -Wall -O3 --top-module quelor_$(1) -Mdir $(MODEL_BUILD)/obj/$(1) $(MODEL_RTL)
	$(MAKE) -s -C $(MODEL_BUILD)/obj/$(1) -f Vquelor_$(1).mk $(MODEL_OPT) CXX=$(MODEL_CXX)
endef
$(foreach top,$(MODEL_TOPS),$(eval $(call MODEL_TOP_RULE,$(top))))

$(MODEL_RUNTIME): $(MODEL_BUILD)/obj/logic/libVquelor_logic.a

$(MODEL_CORE_OBJ): $(MODEL_BUILD)/%.o: model/%.cpp
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -Imodel -c -o $@ $<

MODEL_VERILATED_OBJ := $(MODEL_LOOP_OBJ) $(MODEL_BUILD)/main.o $(MODEL_BUILD)/replay.o $(MODEL_BUILD)/logic_bench.o
$(MODEL_VERILATED_OBJ): $(MODEL_BUILD)/%.o: model/%.cpp | $(MODEL_TOP_LIBS)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_INCLUDES) -c -o $@ $<

$(MODEL_BUILD)/tests/%.o: model/tests/%.cpp
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -Imodel -c -o $@ $<

$(MODEL_BUILD)/quelor_model: $(MODEL_BUILD)/main.o $(MODEL_BUILD)/replay.o $(MODEL_LOOP_OBJ) $(MODEL_CORE_OBJ) \
    $(MODEL_TOP_LIBS) $(MODEL_RUNTIME)
	$(MODEL_CXX) -o $@ $^ -pthread

$(MODEL_BUILD)/logic_bench: $(MODEL_BUILD)/logic_bench.o $(MODEL_LOOP_OBJ) $(MODEL_CORE_OBJ) \
    $(MODEL_LOGIC_LIBS) $(MODEL_RUNTIME)
	$(MODEL_CXX) -o $@ $^ -pthread

$(MODEL_BUILD)/model_tests: $(MODEL_TEST_OBJ) $(MODEL_BUILD)/replay.o $(MODEL_LOOP_OBJ) $(MODEL_CORE_OBJ) \
    $(MODEL_TOP_LIBS) $(MODEL_RUNTIME)
	$(MODEL_CXX) -o $@ $^ -pthread

model-test: $(MODEL_BUILD)/model_tests
	$(MODEL_BUILD)/model_tests

logic-bench: $(MODEL_BUILD)/logic_bench
	$(MODEL_BUILD)/logic_bench

logic-bench32: $(MODEL_BUILD)/logic_bench
	$(MODEL_BUILD)/logic_bench --params-dir model/params32

-include $(wildcard $(MODEL_BUILD)/*.d $(MODEL_BUILD)/tests/*.d)
