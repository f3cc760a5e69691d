# ------------------------------------------------------------------
# sta.tcl  Worst setup and hold paths at slow and fast
# ------------------------------------------------------------------

read_lef $::env(LEF_DIR)/sg13g2_tech.lef
read_lef $::env(LEF_DIR)/sg13g2_stdcell.lef

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)

read_verilog $::env(NETLIST)
link_design pll_ctrl
read_sdc $::env(SDC)

# ==================================================================
# Constraint checks
# ==================================================================
# A register without a clock or a loop would drop out of every path
# below, so either one stops the run.
if {![check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks]} {
  puts "sta.tcl: check_setup found unclocked, unconstrained or looped logic"
  exit 1
}

# ==================================================================
# Fanout and slew repair
# ==================================================================
# Buffers only, as the flow's own resizer adds them after placement.
# Nothing is resized for timing here.
repair_design

# ==================================================================
# Worst paths
# ==================================================================
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set ends [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1 \
                -sort_by_slack]
    if {[llength $ends] == 0} {
      puts "sta.tcl: no $check path at $corner"
      exit 1
    }
    set worst [lindex $ends 0]
    set slack [get_property $worst slack]
    set start [get_full_name [get_property $worst startpoint]]
    set end   [get_full_name [get_property $worst endpoint]]
    report_checks -path_delay $delay -corner $corner -group_path_count 12 -endpoint_path_count 1 \
      -digits 3 -format end
    report_checks -path_delay $delay -corner $corner -digits 3
    puts [format "result %-4s %-5s slack_ns = %7.3f  from %s  to %s" \
            $corner $check $slack $start $end]
  }
}
