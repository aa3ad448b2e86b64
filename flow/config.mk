# rom_bist on sg13g2_stdcell, run by flow/run_flow.sh
export DESIGN_NAME = rom_bist
export DESIGN_NICKNAME = rom_bist
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/rom_bist_signature_pkg.sv $(PROJECT_ROOT)/rtl/rom_bist.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/rom_bist.sdc

# the package import in the module header needs the slang frontend
export SYNTH_HDL_FRONTEND = slang

# The flow's platform holds an older copy of the Liberty files, so we take the kit's own.
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# repair and report both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# floorplan
# At 85% utilisation detailed placement fails in clock tree synthesis. The ring of the stock
# power grid needs a 17.5 um margin, so our own grid has straps only and the die keeps 3 um
# around the rows. The die is fixed at the size that 80% gave for the qualification code, and
# not taken from the utilisation, because the signature changes the logic with the code file and
# the macro is placed around this block.
export DIE_AREA = 0 0 56.42 56.42
export CORE_AREA = 3 3 53.42 53.42
export PLACE_DENSITY = 0.6
export PDN_TCL = $(PROJECT_ROOT)/flow/pdn.tcl

# every signal pin on the top edge, which faces the array in the macro, at the places of pins.tcl
export IO_CONSTRAINTS = $(PROJECT_ROOT)/flow/pins.tcl
export PLACE_PINS_ARGS = -exclude left:* -exclude right:* -exclude bottom:*

# clock tree within the kit's fanout limit of 8, from the smallest buffer that meets it
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_2

# The macro's own buffers drive the inputs and take the outputs of this block, and every
# buffer leaks about 6 nA at ff and 85 C against the standby row, so the ports stay unbuffered.
export DONT_BUFFER_PORTS = 1

# tracks on the cell grid and a lighter layer adjustment
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Decap fillers hold VDD_BIST up at each clock edge, and behind the header their leakage is
# not seen in standby. Few rows are free at 80%, so the decap of rom_bist_switch carries most
# of each edge.
export FILL_CELLS = sg13g2_decap_8 sg13g2_decap_4 sg13g2_fill_2 sg13g2_fill_1

export OR_SEED = 7
export NUM_CORES ?= 3

# per-corner slacks and a netlist that keeps the fill cells
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/final_extra.tcl
