# ivr_cal on the kit's stock OpenROAD flow (ORFS), sky130hd, 8 MHz. Read by scripts/flow.tcl, which
# runs `make` in $FLOW_HOME with this file as DESIGN_CONFIG and the run folder as WORK_HOME.
export DESIGN_NAME     = ivr_cal
export DESIGN_NICKNAME = ivr_cal
export PLATFORM        = sky130hd

# the same RTL that the circuit runs; slang reads its SystemVerilog whole. IVR_KIT_ICG maps the
# clock gate to the kit's integrated clock-gating cell (sky130_fd_sc_hd__dlclkp_1)
export VERILOG_FILES      = $(IVR_ROOT)/rtl/ivr_cal.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES    = -D IVR_KIT_ICG
export SDC_FILE           = $(IVR_ROOT)/flow/ivr_cal/constraint.sdc

# timing repaired at both Liberty corners that the flow bench judges (signoff help closing)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# a small block (about 600 cells): a square core at 25 % utilisation. At 35 % and a placement density
# of 0.6 the detailed router took over 20 iterations to clear its last 4 violations in CI's run of
# ac1067b (13 minutes); at 25 % and 0.5 it cleared them in its fifth (docs/failures/flow-routing.md)
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.5
