# Logic harness and training binary

LOGIC_BUILD := build/logic
LOGIC_RTL := $(sort $(wildcard rtl/*.sv))
LOGIC_OBJ := $(LOGIC_BUILD)/obj
LOGIC_HARNESS := $(addprefix benches/logic/,model_table.cpp lane_model.cpp logic_sim.cpp)
LOGIC_HEADERS := $(wildcard benches/logic/*.h)
VERILATOR ?= verilator
LOGIC_CXX ?= g++
LOGIC_CXXFLAGS := -O2 -std=c++17 -Wall -Wextra
LOGIC_INCLUDE = -isystem $(LOGIC_OBJ) -isystem $(shell $(VERILATOR) --getenv VERILATOR_ROOT)/include \
                -isystem $(shell $(VERILATOR) --getenv VERILATOR_ROOT)/include/vltstd
LOGIC_LIBS := $(LOGIC_OBJ)/libVlane_logic.a $(LOGIC_OBJ)/libverilated.a -pthread -latomic

.PHONY: logic-build

logic-build: $(LOGIC_BUILD)/train $(LOGIC_BUILD)/bench

# verilate the logic into a library
$(LOGIC_OBJ)/libVlane_logic.a: $(LOGIC_RTL)
	rm -rf $(LOGIC_OBJ)
	mkdir -p $(LOGIC_OBJ)
	$(VERILATOR) --cc -Wall --Mdir $(LOGIC_OBJ) --top-module lane_logic $(LOGIC_RTL)
	$(MAKE) --no-print-directory -C $(LOGIC_OBJ) -f Vlane_logic.mk CXX=$(LOGIC_CXX) >/dev/null

$(LOGIC_BUILD)/%: benches/logic/%.cpp $(LOGIC_HARNESS) $(LOGIC_HEADERS) $(LOGIC_OBJ)/libVlane_logic.a
	$(LOGIC_CXX) $(LOGIC_CXXFLAGS) $(LOGIC_INCLUDE) -o $@ $< $(LOGIC_HARNESS) $(LOGIC_LIBS)
