# ---------------------------------------------------------------------------
# mapping.tcl  adder4 mapped by abc onto one library
# ---------------------------------------------------------------------------
# Run as `yosys -c synth/mapping.tcl` with the paths below in the environment.

foreach name {MAPPING_LIBERTY MAPPING_RTL MAPPING_NETLIST MAPPING_JSON} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
}
set liberty $::env(MAPPING_LIBERTY)

# Synthesis and mapping
yosys read_verilog $::env(MAPPING_RTL)
yosys synth -top adder4 -flatten
yosys abc -liberty $liberty
yosys opt_clean -purge

# Cells are declared only after mapping, so that check knows their pin directions
yosys read_liberty -lib $liberty
yosys check -assert -mapped
yosys stat

# Netlists
yosys write_verilog -noattr -noexpr $::env(MAPPING_NETLIST)
yosys write_json $::env(MAPPING_JSON)
