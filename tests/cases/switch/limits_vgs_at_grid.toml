# ----------------------------------------------------------------------------
# limits_vgs_at_grid.toml  gate drive at the VGS grid edge
# ----------------------------------------------------------------------------
kind      = "analog"
kit       = "ihp-sg13g2"

# ---- corners ---------------------------------------------------------------
[[corner]]
name      = "tt"
process   = "tt"
vdd       = 1.6
temp      = 27
