# ----------------------------------------------------------------------------
# spec_garbled.yaml  spec with an unclosed list
# ----------------------------------------------------------------------------
source_resistance_ohm:  50
paths:                  4
switch_ron_ohm:         5
lo_band_mhz:            [863, 930
vcm_v:                  0.4
