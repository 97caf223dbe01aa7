"""Sub-threshold characterisation of length-biased sky130 cells."""
