export PLATFORM         = asap7
export DESIGN_NAME      = tonra_logic
export DESIGN_NICKNAME  = tonra_logic

TONRA_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
TONRA_ROOT := $(abspath $(TONRA_FLOW)/..)

# synthesis
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(TONRA_ROOT)/rtl/*.sv))
export SDC_FILE           = $(TONRA_FLOW)/tonra_logic.sdc
export CORNER             = WC

# carry lookahead for the modulator's 20-bit sums: the kit's full-adder map gives a ripple
# chain, 120 ps short at 750 MHz after global routing
export ADDER_MAP_FILE =

# both corners are repaired
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.50

# abc maps for the faster clock
export ABC_CLOCK_PERIOD_IN_PS = 1333
