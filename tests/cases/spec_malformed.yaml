# ----------------------------------------------------------------------------
# spec_malformed.yaml  spec with an unclosed list
# ----------------------------------------------------------------------------
source_resistance_ohm:  50
paths:                  4
lo_band_mhz:            [863, 930
mode:                   zif
