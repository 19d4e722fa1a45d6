# The demonstration block on our platform; `make block` gives ECTAL_ROOT
export DESIGN_NAME = ectal_demo
export DESIGN_NICKNAME = ectal_demo
export PLATFORM = ectal
export PLATFORM_DIR = $(ECTAL_ROOT)/build/platform/ectal
export SYNTH_NETLIST_FILES = $(ECTAL_ROOT)/block/ectal_demo.v
export VERILOG_FILES = $(ECTAL_ROOT)/block/ectal_demo.v
export SDC_FILE = $(ECTAL_ROOT)/block/constraint.sdc
# A 40 um square core in a 120 um die whose margin the shuttle check fills
export DIE_AREA = 0 0 120.48 120.96
export CORE_AREA = 40.32 40.32 80.16 80.64
export PLACE_DENSITY = 0.5
export USE_FILL = 0
