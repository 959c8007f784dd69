# cisar_seq on the stock ORFS flow
# SEQ_ROOT is the project's root, set by flow/seq_flow.py.

export DESIGN_NAME = cisar_seq
export DESIGN_NICKNAME = cisar_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQ_ROOT)/rtl/cisar_seq.sv
export SDC_FILE = $(SEQ_ROOT)/flow/cisar_seq.sdc

# Synthesis
# Keep the phase codes as written. FSM recoding makes the phase one-hot,
# which adds free-running flip-flops beyond the twelve allowed.
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -nofsm
export ABC_AREA = 1

# Corners for repair
SC_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# Port and hold buffers
# Without this the flow buffers ports with clkdlybuf4s15_1, a delay cell
# (0.5 to 0.7 ns at the slow corner), on the same-cycle paths to the strobes.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s* sky130_fd_sc_hd__dlygate* sky130_fd_sc_hd__dlymetal*
