# DESIGN_CONFIG comes as an absolute path, and every other path here follows from it.
FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = vibrad_rx_logic
export DESIGN_NICKNAME = vibrad
export PLATFORM = asap7
# LVT cells throughout: with RVT the tap search and the DFE's decision chain stayed 180 ps
# longer than the word period at the slow corner after every repair.
export ASAP7_USE_VT = LVT

export VERILOG_FILES = $(sort $(wildcard $(FLOW_CONFIG_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_CONFIG_DIR)/vibrad_rx_logic.sdc

# ABC maps the adders as logic. The platform's full-adder cells make ripple chains, which left the
# tap search 1.3 ns longer than the word period at the slow corner.
export ADDER_MAP_FILE =

# CORNERS
# Synthesis maps at the slow corner. Placement, the tree and routing repair both corners at once.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# PORTS
# An output buffer on word_clk would take the word clock's sinks with it, and the tree builder then
# skips that clock as already buffered.
export DONT_BUFFER_PORTS = 1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# REPAIR
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 20

# A share of the machine: CI runs this flow beside many ngspice runs on 8 cores.
export NUM_CORES = 3
