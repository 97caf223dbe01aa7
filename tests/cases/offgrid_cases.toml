# ---------------------------------------------------------------------------
# offgrid_cases.toml  off-grid points that once failed, kept by name
# ---------------------------------------------------------------------------
# Each case is given in absolute input transition (s) and output load (F), so it
# stays where it failed when an index gains points. The edge is the output edge.

[[case]]
name         = "r5_inv_1_ln150_fall"
cell         = "rb_hd__inv_1_ln150"
corner       = "tt_025C_0v40"
related_pin  = "A"
edge         = "fall"
transition_s = 134e-6
load_f       = 97e-15
origin       = "design review R5, 7 by 7 fall transition 9.2% above a direct run"
