# ------------------------------------------------------------------------------------------------------------
# constraint.sdc  Timing constraints of the control logic
# ------------------------------------------------------------------------------------------------------------
# Times are in ps and loads in fF, the units of the ASAP7 Liberty files.

current_design ctrl

# ==========================================================================================================
# Clocks
# ==========================================================================================================
set ref_period 3333
set fb_period  1535
set io_share   0.2

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]

# fb is timed 10 % above the ring's clamped maximum over 14, because the edge counter runs on fb while the
# loop acquires from a railed VI and VP. The highest f_clamp over the corners and crossings is 8.287 GHz
# (592 MHz at fb), from the ring bench at ss, -40 C, 0.735 V with R and C -20 %, CCM = 1, on the cells of
# commit 2af31a4 with the deck naming rscale and cscale (334.6 CPU-s).
create_clock -name fb -period $fb_period [get_ports fb]

# The fb domain meets the REF domain only through the two-flop synchronisers and the snapshot, which is static
# whenever the REF domain reads it, so the two clocks are asynchronous.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks fb]

set_clock_uncertainty 20 [all_clocks]

# ==========================================================================================================
# On-chip variation
# ==========================================================================================================
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ==========================================================================================================
# Ports
# ==========================================================================================================
set inputs [list [get_ports rst_n] [get_ports reg_addr*] [get_ports reg_wdata*] [get_ports reg_we]]

set_input_delay  [expr {$ref_period * $io_share}] -clock clk_ref $inputs
set_output_delay [expr {$ref_period * $io_share}] -clock clk_ref [all_outputs]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $inputs
set_load 2 [all_outputs]
