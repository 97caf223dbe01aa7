# ---------------------------------------------------------------------------
# noise_cases.toml  named noise points checked beside the drawn ones
# ---------------------------------------------------------------------------
# Each case is compared with a direct .noise run like a drawn point.  These
# missed 5% on earlier grids, and they stay at these coordinates when the grid
# moves the drawn points.

[[case]]
name    = "nfet_short_l_crossover"
flavour = "nfet_01v8"
L       = 0.166
W       = 1.0
VGS     = 0.1171
VDS     = 0.4504
why     = "7.8% with sid_thermal interpolated as one sum, where body and drain-resistor noise cross the channel noise"

[[case]]
name    = "lvt_long_l_partition_break"
flavour = "nfet_01v8_lvt"
L       = 0.316
W       = 0.65
VGS     = 0.1823
VDS     = 0.4118
why     = "5.9% before lengths were gained between 0.30 and 0.35 um, where the thermal partition break moves with L"
