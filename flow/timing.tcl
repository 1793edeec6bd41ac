# Ebecal routed timing

# Load the routed block at both corners
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $::env(EBECAL_ROUTED)

# Extract the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef routed.spef
read_spef routed.spef

# Read the constraints against the built tree
set ::clock_tree_built 1
source $::env(EBECAL_SDC)

# The SDC's loads are set after the SPEF was read, and OpenSTA times them correctly only once it is
# read again.
read_spef routed.spef

# Check the constraints
check_setup -verbose

# Report the block's size
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "CORE" && ![string match *decap* [$master getName]]} { incr cells }
}
set core [$block getCoreArea]
puts [format "size %d cells, core %.2f by %.2f um" $cells \
    [expr {[$core dx] / 1000.0}] [expr {[$core dy] / 1000.0}]]

# Report the worst paths at each corner
set setup_slack {}
set hold_slack {}
foreach corner {slow fast} {
    foreach {check side} {setup max hold min} {
        report_checks -path_delay $side -corner $corner -group_path_count 3 -format end
        report_checks -path_delay $side -corner $corner -sort_by_slack -fields {slew cap fanout} -digits 3
        set path [lindex [find_timing_paths -path_delay $side -corner $corner -sort_by_slack] 0]
        if {$path eq ""} { error "no $check path at the $corner corner" }
        set slack [sta::time_sta_ui [$path slack]]
        set start [get_full_name [[[$path path] start_path] pin]]
        puts [format "%s %s slack %.3f ns from %s to %s" $corner $check $slack $start [get_full_name [$path pin]]]
        lappend ${check}_slack $slack
    }
}

# Report the worst of both corners
puts [format "setup_slack_ns %.3f" [tcl::mathfunc::min {*}$setup_slack]]
puts [format "hold_slack_ns %.3f" [tcl::mathfunc::min {*}$hold_slack]]
