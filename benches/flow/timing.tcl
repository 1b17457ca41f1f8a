# ============================================================================
# timing.tcl  routed timing of rx_sequencer at one corner
# ============================================================================

# ---------------------------------------------------------------- inputs
foreach name {TIMING_DB TIMING_SPEF TIMING_LIB TIMING_SDC} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        error "timing: $name is not set or not readable"
    }
}
foreach name {TIMING_OUT TIMING_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "timing: $name is not set"
    }
}
file delete -force $::env(TIMING_OUT)

# ---------------------------------------------------------------- design
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_DB)

set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)

# Applied here as well, so the figure keeps its derate whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late  1.05
set sta_recovery_removal_checks_enabled 1

# ---------------------------------------------------------------- constraint check
# Every endpoint must be constrained, or the worst slack says nothing.
with_output_to_variable setup_text { check_setup -verbose }
if {[string trim $setup_text] ne ""} {
    error "timing: check_setup is not clean\n$setup_text"
}

# ---------------------------------------------------------------- parasitics
# A driver with no SPEF net is allowed only where nothing loads it (unused
# half-adder sums, tie outputs, clock tree dummy loads).
with_output_to_variable annotation_text {
    report_parasitic_annotation -report_unannotated
}
if {![regexp {Found (\d+) unannotated drivers} $annotation_text -> unannotated]
    || ![regexp {Found (\d+) partially unannotated drivers} $annotation_text -> partial]} {
    error "timing: cannot read the parasitic annotation report\n$annotation_text"
}
if {$partial != 0} {
    error "timing: $partial drivers are partially annotated"
}
set block [ord::get_db_block]
set listed 0
foreach line [split $annotation_text "\n"] {
    if {![regexp {^ (\S+)/(\S+)$} $line -> instance_name pin_name]} {
        continue
    }
    incr listed
    set instance [$block findInst $instance_name]
    if {$instance eq "NULL"} {
        error "timing: unannotated driver $instance_name/$pin_name not in the layout"
    }
    set net [[$instance findITerm $pin_name] getNet]
    if {$net ne "NULL" && [$net getITermCount] + [$net getBTermCount] > 1} {
        error "timing: net [$net getName] has loads and no parasitics"
    }
}
if {$listed != $unannotated} {
    error "timing: $unannotated unannotated drivers reported, $listed listed"
}

# ---------------------------------------------------------------- antenna
check_antennas
set antenna_nets [ant::antenna_violation_count]

# ---------------------------------------------------------------- report
report_checks -path_delay max -group_path_count 5 -fields {slew cap} \
    > $::env(TIMING_REPORT)
report_checks -path_delay min -group_path_count 5 -fields {slew cap} \
    >> $::env(TIMING_REPORT)

set output [open $::env(TIMING_OUT) w]
puts $output [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts $output [format "hold_slack_ns = %.4f" [worst_slack -min]]
puts $output [format "antenna_nets = %d" $antenna_nets]
close $output
