# jampll_ctrl timing
current_design jampll_ctrl

# Look up flops by name and stop on a name that matches nothing, so that a renamed register can
# never drop its bound silently.
proc flops {args} {
  set found {}
  foreach pattern $args {
    set cells [get_cells -quiet $pattern]
    if {[llength $cells] == 0} {
      error "constraint.sdc: no cell matches $pattern"
    }
    lappend found {*}$cells
  }
  return $found
}

# OpenSTA has no -datapath_only: the crossing's own delay is bounded with the clock latencies
# left out, and its hold check becomes a zero minimum, since the clocks have no phase relation.
proc crossing {bound from to} {
  if {$from eq ""} {
    set_max_delay -ignore_clock_latency $bound -to $to
    set_min_delay -ignore_clock_latency 0 -to $to
  } else {
    set_max_delay -ignore_clock_latency $bound -from $from -to $to
    set_min_delay -ignore_clock_latency 0 -from $from -to $to
  }
}

# clocks
set ref_period  20.0
set div_period  5.5
set pclk_period 10.0
create_clock -name ref_clk -period $ref_period  [get_ports ref_clk]
create_clock -name div     -period $div_period  [get_ports div]
create_clock -name pclk    -period $pclk_period [get_ports pclk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# APB, 20 % of pclk each side
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay  [expr 0.2 * $pclk_period] -clock pclk $apb_inputs
set_input_delay  [expr 0.2 * $pclk_period] -clock pclk [get_ports presetn]
set_output_delay [expr 0.2 * $pclk_period] -clock pclk [get_ports {prdata[*] pready pslverr}]

# window comparators, straight into their synchroniser
set_input_delay 0 -clock ref_clk [get_ports {vlo vhi}]

# outputs to the macro
set ref_outputs [get_ports {bias_en ring_en byp b0 b1 b2 p0 p1 preset pfd_rst div_rstn}]
set_output_delay [expr 0.2 * $ref_period] -clock ref_clk $ref_outputs
set_output_delay [expr 0.2 * $div_period] -clock div -clock_fall [get_ports {gate_en lock ref_lost}]

# hold is the OR of a ref flop and a div flop, so it gets a plain bound from either
crossing [expr 0.2 * $ref_period] "" [get_ports hold]

# Gray count of ref cycles into refloss. Synthesis merges the count's top bit into ref_bin[2].
crossing 1.5 [flops {ref_gray[*} {ref_bin[2]*}] [flops {u_refloss.rise_s1[*} {u_refloss.fall_s1[*}]

# divider count into lockdet. Synthesis merges the count's top bit into bin_q[9].
crossing 1.5 [flops {u_lockdet.gray_q[*} {u_lockdet.bin_q[9]*}] [flops {u_lockdet.s1[*}]

# div_rstn clears these while div is held, so the bound replaces their recovery check. Their
# removal check is dropped as well, since div has no edge near div_rstn's: at the slow library its
# 1.2 ns removal time and the 2.0 ns bound leave the resizer no room.
set div_held [flops {u_refloss.fresh[*} {u_refloss.run[*} u_refloss.l1* u_refloss.l2*]
set_max_delay -ignore_clock_latency 2.0 -from [flops u_seq.div_rstn*] -to $div_held
set_false_path -hold -from [flops u_seq.div_rstn*] -to $div_held

# bus handshakes
crossing $ref_period  [flops {u_cfg.sent[*}]    [flops {u_cfg.dst_data[*}]
crossing $pclk_period [flops {u_status.sent[*}] [flops {u_status.dst_data[*}]

# single-bit synchronisers, one period of the receiving clock
crossing $ref_period  "" [flops u_sync_shut.s1* u_cfg.u_req.s1* u_status.u_ack.s1* lost_s1*]
crossing $pclk_period "" [flops {u_sync_st.s1[*} u_cfg.u_ack.s1* u_status.u_req.s1*]
crossing $div_period  "" [flops u_refloss.k1* u_refloss.g1* u_refloss.l1*]

# reset synchronisers, released by presetn from pclk's side
crossing $ref_period [get_ports presetn] [flops u_rst_ref.s1* u_rst_ref.rst_n*]
crossing $div_period [get_ports presetn] [flops u_refloss.rs1* u_refloss.rst_div_n*]
