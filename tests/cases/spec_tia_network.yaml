# ----------------------------------------------------------------------------
# spec_tia_network.yaml  2 MHz channel with another TIA network
# ----------------------------------------------------------------------------
# Every value of the TIA network differs from that of halow_zif4.

# ---- antenna and mixer -----------------------------------------------------
source_resistance_ohm:  50
paths:                  4
switch_ron_ohm:         8
differential:           false
lo_band_mhz:            [863, 930]

# ---- channel ---------------------------------------------------------------
channel_bandwidth_mhz:  2
mode:                   zif
gain_range_db:          [24, 46]

# ---- TIA -------------------------------------------------------------------
tia_feedback_ohm:       1200
tia_feedback_pf:        100
baseband_pf:            1200
filter_q:               0.25
gain_error_dc_db:       0.1
gain_error_edge_db:     1.0
vcm_v:                  0.4
