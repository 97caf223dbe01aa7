# ---------------------------------------------------------------------------
# cli_two_lengths.toml  CI sample at two lengths, for the omission tests
# ---------------------------------------------------------------------------

[liberty]
signoff        = "subvt_ci"
cells          = ["inv_1", "buf_1", "nand2_1"]
lengths_um     = [0.15, 0.18]
supplies_v     = [0.40]
temperature_c  = 25

[liberty.reference]
signoff        = "hd_reference"
corner         = "tt_025C_1v80"
vdd_v          = 1.80
length_um      = 0.15

[fit]
lengths_um     = [0.15, 0.18, 0.25]
