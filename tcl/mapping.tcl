# ---------------------------------------------------------------------------
# mapping.tcl  OpenSTA worst path of the mapped adder4
# ---------------------------------------------------------------------------
# Run as `sta -no_init -no_splash -exit tcl/mapping.tcl` with the paths and
# constraint values of tcl/mapping.sdc in the environment.

foreach name {MAPPING_LIBERTY MAPPING_NETLIST MAPPING_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
}

# Design
read_liberty $::env(MAPPING_LIBERTY)
report_units
read_verilog $::env(MAPPING_NETLIST)
link_design adder4

# Constraints
read_sdc $::env(MAPPING_SDC)
check_setup -verbose

# Worst paths
report_checks -path_delay max -group_path_count 3 -fields {input_pins slew cap} -digits 6

# The check reads a report without this line as cut short.
puts "mapping report complete"
