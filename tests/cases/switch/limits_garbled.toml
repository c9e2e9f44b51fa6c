# ----------------------------------------------------------------------------
# limits_garbled.toml  corner table with an unclosed string
# ----------------------------------------------------------------------------
kind      = "analog"

# ---- corners ---------------------------------------------------------------
[[corner]]
name      = "tt
process   = "tt"
vdd       = 1.2
temp      = 27
