# ----------------------------------------------------------------------------
# limits_vgs_past_grid.toml  gate drive 10 mV past the VGS grid
# ----------------------------------------------------------------------------
kind      = "analog"
kit       = "ihp-sg13g2"

# ---- corners ---------------------------------------------------------------
[[corner]]
name      = "tt"
process   = "tt"
vdd       = 1.61
temp      = 27
