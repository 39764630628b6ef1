# ---------------------------------------------------------------------------
# ctrl_timing.tcl  routed pocmix_ctrl timed at the slow and fast corners
# ---------------------------------------------------------------------------

set results  $::env(CTRL_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

read_db $results/6_final.odb

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------

# Each section holds the worst path of every path group, recovery and
# removal included.
foreach corner {slow fast} {
    puts "== setup $corner"
    report_checks -path_delay max -scenes $corner -format full_clock_expanded -digits 4
    puts "== hold $corner"
    report_checks -path_delay min -scenes $corner -format full_clock_expanded -digits 4
}
