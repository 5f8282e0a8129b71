# jampll_ctrl power in lock
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set results $::env(RESULTS_DIR)

# routed design at the typical library
read_liberty $lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Set the clocks as they run in lock at 1.2 GHz: div is 1.2 GHz / 24, ref 50 MHz. pclk keeps the
# constrained 100 MHz with the bus idle.
set div_mhz 50.0
set ref_mhz 50.0
set pclk_mhz 100.0
set data_activity 0.1
create_clock -name ref_clk -period [expr 1000.0 / $ref_mhz] [get_ports ref_clk]
create_clock -name div -period [expr 1000.0 / $div_mhz] [get_ports div]
create_clock -name pclk -period [expr 1000.0 / $pclk_mhz] [get_ports pclk]
set_propagated_clock [all_clocks]

# Give every data net and input the same toggle rate, a fraction of ref's cycles, in place of
# propagation: the counters toggle far more often than their inputs.
set_power_activity -global -activity $data_activity -clock ref_clk
set_power_activity -input -activity $data_activity -clock ref_clk
set_power_activity -input_ports [get_ports presetn] -activity 0

puts "activity: div $div_mhz MHz, ref $ref_mhz MHz, pclk $pclk_mhz MHz, data nets $data_activity of ref's cycles, presetn still"
report_power
report_design_area
