# ============================================================================
# config.mk -- trim_ctrl through the stock OpenROAD flow
# ============================================================================
export DESIGN_NAME        = trim_ctrl
export DESIGN_NICKNAME    = trim_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(HENSPAN_ROOT)/rtl/trim_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(HENSPAN_ROOT)/flow/constraint.sdc

# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA           = 0 0 150 150
export CORE_AREA          = 20 20 130 130
export PLACE_DENSITY      = 0.60

# Both library corners are repaired, with a hold margin for the fast one.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1

# Clock tree: the library's fanout limit of 8 binds the leaves too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Fill cells only; decap cells break rule M1.b.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL           = 1
export OR_SEED            = 1
