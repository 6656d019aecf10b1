# nikel_ctrl constraints (ps, fF)
current_design nikel_ctrl

# define the reference clock, 400 MHz
create_clock -name ref_clk -period 2500 [get_ports ref_clk]

# Time fb at the fastest band's ceiling over N = 5. The limit bench's largest ceiling
# (row ceiling) was 5.81 GHz at tt_0p70v_25c with -40 C, 0.735 V and rscale 1.2, so fb
# stays below 1.163 GHz.
create_clock -name fb -period 860 [get_ports fb]

# add a jitter margin to setup
set_clock_uncertainty -setup 50 [all_clocks]

# derate cells and nets by 5 %
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# drive and load the ports
set data_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [concat $data_inputs [get_ports {rst_n dll_early}]]
set_load 2.0 [all_outputs]

# budget the APB and control ports against the tree's mean arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref_clk]
set_input_delay {*}$outside -max 900 $data_inputs
set_input_delay {*}$outside -min 100 $data_inputs
set_output_delay {*}$outside -max 900 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# rst_n is asynchronous. Its assertion is bounded to one reference period and its removal
# check is dropped, because the reset synchroniser times the release.
set_input_delay {*}$outside -max 0 [get_ports rst_n]
set_input_delay {*}$outside -min 0 [get_ports rst_n]
set_max_delay 2500 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The Gray count crosses into gray_meta on the falling reference edge. Its bus is bounded
# to one fb period so that every bit lands within one count, and it has no hold relation.
set gray_meta [get_pins -hierarchical *gray_meta*/D]
set_max_delay 860 -ignore_clock_latency -from [get_clocks fb] -to $gray_meta
set_false_path -hold -from [get_clocks fb] -to $gray_meta

# The synchronised reset releases the fb counter while the divider is held, so fb is quiet.
# Its release is bounded to one fb period and has no removal relation.
set_max_delay 860 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb]

# dll_early is the strobe DLL detector's flop on the 2.0 to 3.2 GHz clock and has no phase relation to
# ref_clk. It reaches only the first flop of a two-flop synchroniser, which absorbs the crossing, so no
# setup or hold relation is timed into it.
set_false_path -from [get_ports dll_early]
