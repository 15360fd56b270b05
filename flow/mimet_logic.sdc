current_design mimet_logic

# clocks in ps, loads in fF
create_clock -name clk -period 1000 [get_ports clk]
create_clock -name ck2 -period 500 [get_ports ck2]
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5% derate, early and late, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set word_inputs [get_ports {word* rx_word* rx_valid reg_addr* reg_write reg_wdata* rst_n}]
set word_outputs [get_ports {reg_rdata* cal_busy cal_valid cal_fail pu_code* pd_code* cmp_trim* post_code* idle cal_en cal_sel* cal_clk}]

set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [concat $word_inputs [get_ports cal_out]]
set_load 2.0 $word_outputs

# word interface: 40% of the word clock on each side
set_input_delay -clock clk -max 400 $word_inputs
set_input_delay -clock clk -min 0 $word_inputs
set_output_delay -clock clk -max 400 $word_outputs
set_output_delay -clock clk -min 0 $word_outputs

# the comparator decision is asynchronous and goes through two flops
set_input_delay -clock clk 0 [get_ports cal_out]
set_false_path -from [get_ports cal_out]

# d must reach the retimer pins 0 to 250 ps after the ck2 rising edge there, clock tree
# included; the logic's ck2 pin is taken to see the same edge as the retimer's. Each d pin of
# the retimer is under 1 fF of gate, and the rest of the 4 fF is wire to the slice.
set_load 4.0 [get_ports d*]
set_output_delay -clock ck2 -max 250 [get_ports d*]
set_output_delay -clock ck2 -min 0 [get_ports d*]
