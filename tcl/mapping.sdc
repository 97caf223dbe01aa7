# ---------------------------------------------------------------------------
# mapping.sdc  virtual clock and boundary of the mapped adder4
# ---------------------------------------------------------------------------
# Values are in the library's own units and come from the environment, because
# the check picks them inside each library's table index.

foreach name {MAPPING_PERIOD MAPPING_TRANSITION MAPPING_LOAD} {
    if {![info exists ::env($name)] || ![string is double -strict $::env($name)]} {
        error "environment variable $name is not a number"
    }
}

create_clock -name vclk -period $::env(MAPPING_PERIOD)

set_input_delay      0 -clock vclk [all_inputs]
set_output_delay     0 -clock vclk [all_outputs]
set_input_transition $::env(MAPPING_TRANSITION) [all_inputs]
set_load             $::env(MAPPING_LOAD) [all_outputs]
