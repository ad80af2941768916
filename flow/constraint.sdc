current_design laoquad_ctrl

# fb at its fastest: band 0 at the top of the window at ff, about 1.78 GHz, divided by 12
create_clock -name clk_ref -period 20.0 [get_ports clk_ref]
create_clock -name pclk -period 10.0 [get_ports pclk]
create_clock -name fb -period 6.5 [get_ports fb]
set_clock_uncertainty 0.1 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# register bus, 30 % of pclk on each side
set bus_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set bus_outputs [get_ports {prdata[*] pready pslverr locked}]
set_input_delay -max 3.0 -clock pclk $bus_inputs
set_input_delay -min 0.0 -clock pclk $bus_inputs
set_output_delay -max 3.0 -clock pclk $bus_outputs
set_output_delay -min 0.0 -clock pclk $bus_outputs

# registered controls of the analog ip
set analog_outputs [get_ports {en_bias en_ring rstn preset band[*] ratio[*] mon_en mode sa[*] sb[*] mon_code[*] mon_clk}]
set_output_delay -max 4.0 -clock clk_ref $analog_outputs
set_output_delay -min 0.0 -clock clk_ref $analog_outputs

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# The three clocks are asynchronous. Every path between them ends on a synchroniser, a Gray
# count or a stable capture, and each is bounded by one period of the faster clock with clock
# latency ignored, so that the flow keeps the skew of the multi-bit crossings. Clock groups are
# not declared because OpenSTA drops set_max_delay on paths between asynchronous groups.
foreach {launch capture bound} {
    pclk    clk_ref 10.0
    clk_ref pclk    10.0
    fb      clk_ref 6.5
    clk_ref fb      6.5
    fb      pclk    6.5
    pclk    fb      6.5
} {
    set_max_delay -ignore_clock_latency $bound -from [get_clocks $launch] -to [get_clocks $capture]
    set_false_path -hold -from [get_clocks $launch] -to [get_clocks $capture]
}

# rst_n, wide and mon_cmp are asynchronous and end on reset or data synchronisers
set async_inputs [get_ports {rst_n wide mon_cmp}]
set_input_delay 0.0 -clock clk_ref $async_inputs
set_max_delay -ignore_clock_latency 6.5 -from $async_inputs
set_false_path -hold -from $async_inputs
