# ------------------------------------------------------------------------------
# config.mk   OpenROAD-flow-scripts platform of asterpad
# ------------------------------------------------------------------------------

# Cell lists, abstracts, layouts, Liberty, site, tracks and taps come from the
# catalogue and the row template (asterpad-cells --platform).
ifeq ($(wildcard $(ASTERPAD_PLATFORM)/cells.mk),)
$(error $(ASTERPAD_PLATFORM)/cells.mk is missing: run make platform first)
endif
include $(ASTERPAD_PLATFORM)/cells.mk

export PROCESS           = 130
export TECH_LEF          = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef

# ------------------------------------------------------------------------------
# Floorplan and power
# ------------------------------------------------------------------------------

export IO_PLACER_H       = met3
export IO_PLACER_V       = met2
export PDN_TCL           = $(PLATFORM_DIR)/pdn.tcl
export SET_RC_TCL        = $(PLATFORM_DIR)/setRC.tcl

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

export MIN_ROUTING_LAYER     = met1
export MIN_CLK_ROUTING_LAYER = met3
export MAX_ROUTING_LAYER     = met5

# ------------------------------------------------------------------------------
# Layout and extraction
# ------------------------------------------------------------------------------

# The flow's own sky130 layer map and extraction rules serve the kit's metal
# stack, which is the one the technology LEF describes.
export KLAYOUT_TECH_FILE = $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyt
export RCX_RULES         = $(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules

export PWR_NETS_VOLTAGES = VPWR 3.3
export GND_NETS_VOLTAGES = VGND 0.0
export IR_DROP_LAYER     = met1
