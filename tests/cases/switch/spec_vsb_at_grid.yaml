# ----------------------------------------------------------------------------
# spec_vsb_at_grid.yaml  common mode at the VSB grid edge
# ----------------------------------------------------------------------------

# ---- antenna and mixer -----------------------------------------------------
source_resistance_ohm:  50
paths:                  4
switch_ron_ohm:         5
differential:           false
lo_band_mhz:            [863, 930]

# ---- channel ---------------------------------------------------------------
channel_bandwidth_mhz:  4
mode:                   zif
gain_range_db:          [24, 46]

# ---- TIA -------------------------------------------------------------------
tia_feedback_ohm:       1000
filter_q:               0.25
gain_error_dc_db:       0.1
gain_error_edge_db:     1.0
vcm_v:                  0.6
