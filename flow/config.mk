export DESIGN_NAME = ring
export DESIGN_NICKNAME = ring
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/ring.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# corners
export CORNERS = slow fast

# a fixed die, wide enough for one met4 and one met5 strap of each supply from the stock grid
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52
export PLACE_DENSITY = 0.40

export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

export OR_SEED = 1
