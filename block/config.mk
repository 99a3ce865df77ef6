# suhold_block in OpenROAD-flow-scripts, platform ihp-sg13g2.
# Run by `python -m suhold block` in a folder of its own under build/block; that driver sets
# SUHOLD_ROOT (the repository) and SUHOLD_LIB_DIR (where suhold_typ.lib and suhold_slow.lib are).
SUHOLD_ROOT    ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
SUHOLD_LIB_DIR ?= $(SUHOLD_ROOT)/views/lib
SUHOLD_GDS     ?= $(SUHOLD_ROOT)/build/suhold.gds

export DESIGN_NAME     = suhold_block
export DESIGN_NICKNAME = suhold_block
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(SUHOLD_ROOT)/block/suhold_block.v
export SDC_FILE      = $(SUHOLD_ROOT)/block/constraint.sdc

# The project's cells: never picked by synthesis or the resizer, only instantiated.
export ADDITIONAL_LEFS      = $(SUHOLD_ROOT)/views/lef/su_dynlat_1.lef $(SUHOLD_ROOT)/views/lef/su_sehlat_1.lef
export ADDITIONAL_GDS       = $(SUHOLD_GDS)
export ADDITIONAL_TYP_LIBS  = $(SUHOLD_LIB_DIR)/suhold_typ.lib
export ADDITIONAL_SLOW_LIBS = $(SUHOLD_LIB_DIR)/suhold_slow.lib
export DONT_USE_CELLS      += su_dynlat_1 su_sehlat_1

# Core 105 um square; the power ring (core offset 4.5 um, two 5 um rings) lies in the 20 um
# margin inside the die.
export DIE_AREA  = 0 0 145 145
export CORE_AREA = 20 20 125 125
export PLACE_DENSITY = 0.5

# Fill cells only: decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 42
