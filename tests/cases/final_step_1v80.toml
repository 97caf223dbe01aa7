# ---------------------------------------------------------------------------
# final_step_1v80.toml  a 1.80 V transient whose last time step did not converge
# ---------------------------------------------------------------------------
# A refinement transient of the reference library at 1.80 V stopped 0.6 fs past
# a time point at this stop time and maximum step, and ngspice gave up with its
# timestep too small. Each copy is a cell, its switching pin, input edge, side
# pin held high (or none), input transition (s) and load (F).

start_s = 3.086909e-11
tstop_s = 3.249661e-10
tmax_s  = 1.320013e-13
tstep_s = 6.173819e-13
copies  = [
  ["inv_1", "A", "rise", "", 7.361418e-12, 8.085977e-16],
  ["inv_1", "A", "rise", "", 1.1899716e-11, 6.35845e-16],
  ["inv_1", "A", "rise", "", 1.1899716e-11, 1.028286e-15],
  ["inv_1", "A", "rise", "", 1.9235856000000005e-11, 8.085977e-16],
  ["inv_1", "A", "rise", "", 7.361418e-12, 2.689297e-15],
  ["inv_1", "A", "rise", "", 1.1899716e-11, 2.384779e-15],
  ["inv_1", "A", "rise", "", 3.1094712000000005e-11, 6.35845e-16],
  ["inv_1", "A", "rise", "", 1.1899716e-11, 3.032699e-15],
  ["inv_1", "A", "rise", "", 3.1094712000000005e-11, 1.028286e-15],
  ["nand2_1", "A", "rise", "B", 7.361418e-12, 8.085977e-16],
  ["nand2_1", "A", "rise", "B", 1.1899716e-11, 6.35845e-16],
  ["inv_1", "A", "rise", "", 1.9235856000000005e-11, 2.689297e-15],
  ["inv_1", "A", "rise", "", 7.361418e-12, 4.349119e-15],
  ["inv_1", "A", "rise", "", 1.1899716e-11, 3.856654e-15],
  ["inv_1", "A", "rise", "", 3.1094712000000005e-11, 2.384779e-15],
  ["inv_1", "A", "rise", "", 1.1899716e-11, 4.904468e-15],
  ["nand2_1", "A", "rise", "B", 1.1899716e-11, 1.028286e-15],
  ["nand2_1", "A", "rise", "B", 1.9235856000000005e-11, 8.085977e-16],
  ["inv_1", "A", "rise", "", 5.0264526e-11, 8.085977e-16],
  ["inv_1", "A", "rise", "", 3.1094712000000005e-11, 3.032699e-15],
  ["nand2_1", "A", "rise", "B", 3.1094712000000005e-11, 6.35845e-16],
  ["inv_1", "A", "rise", "", 1.9235856000000005e-11, 4.349119e-15],
  ["inv_1", "A", "rise", "", 3.1094712000000005e-11, 3.856654e-15],
  ["nand2_1", "B", "rise", "A", 7.361418e-12, 2.114743e-15],
  ["nand2_1", "B", "rise", "A", 1.1899716e-11, 1.662939e-15],
  ["inv_1", "A", "rise", "", 6.3907086e-11, 6.35845e-16],
  ["inv_1", "A", "rise", "", 3.1094712000000005e-11, 4.904468e-15],
  ["nand2_1", "A", "rise", "B", 3.1094712000000005e-11, 1.028286e-15],
  ["inv_1", "A", "rise", "", 6.3907086e-11, 1.028286e-15],
  ["inv_1", "A", "rise", "", 5.0264526e-11, 2.689297e-15],
  ["inv_1", "A", "rise", "", 6.3907086e-11, 2.384779e-15],
  ["nand2_1", "B", "rise", "A", 1.9235856000000005e-11, 2.114743e-15],
  ["nand2_1", "B", "rise", "A", 3.1094712000000005e-11, 1.662939e-15],
  ["nand2_1", "A", "rise", "B", 5.0264526e-11, 8.085977e-16],
  ["nand2_1", "B", "rise", "A", 1.1899716e-11, 2.689297e-15],
  ["inv_1", "A", "rise", "", 5.0264526e-11, 4.349119e-15],
  ["nand2_1", "A", "rise", "B", 6.3907086e-11, 6.35845e-16],
  ["inv_1", "A", "rise", "", 6.3907086e-11, 3.032699e-15],
  ["inv_1", "A", "rise", "", 6.3907086e-11, 3.856654e-15],
  ["inv_1", "A", "rise", "", 1.0330566600000001e-10, 6.35845e-16],
  ["nand2_1", "A", "rise", "B", 6.3907086e-11, 1.028286e-15],
  ["inv_1", "A", "rise", "", 8.125248599999999e-11, 2.689297e-15],
  ["inv_1", "A", "rise", "", 6.3907086e-11, 4.904468e-15],
  ["nand2_1", "B", "rise", "A", 3.1094712000000005e-11, 2.689297e-15],
  ["inv_1", "A", "rise", "", 1.0330566600000001e-10, 1.028286e-15],
  ["nand2_1", "B", "rise", "A", 5.0264526e-11, 2.114743e-15],
  ["inv_1", "A", "rise", "", 1.0330566600000001e-10, 2.384779e-15],
  ["inv_1", "A", "rise", "", 8.125248599999999e-11, 4.349119e-15],
  ["nand2_1", "B", "rise", "A", 8.125248599999999e-11, 1.662939e-15],
  ["nand2_1", "A", "rise", "B", 1.0330566600000001e-10, 6.35845e-16],
  ["inv_1", "A", "rise", "", 1.31344386e-10, 8.085977e-16],
  ["inv_1", "A", "rise", "", 1.0330566600000001e-10, 3.032699e-15],
  ["inv_1", "A", "rise", "", 1.0330566600000001e-10, 3.856654e-15],
  ["nand2_1", "A", "rise", "B", 1.0330566600000001e-10, 1.028286e-15],
  ["inv_1", "A", "rise", "", 1.0330566600000001e-10, 4.904468e-15],
  ["inv_1", "A", "rise", "", 1.66993326e-10, 6.35845e-16],
  ["inv_1", "A", "rise", "", 1.31344386e-10, 2.689297e-15],
  ["nand2_1", "B", "rise", "A", 8.125248599999999e-11, 2.689297e-15],
  ["nand2_1", "A", "rise", "B", 1.31344386e-10, 8.085977e-16],
  ["inv_1", "A", "rise", "", 1.66993326e-10, 1.028286e-15],
]
