# ----------------------------------------------------------------------------
# spec_not_a_mapping.yaml  spec written as a list
# ----------------------------------------------------------------------------
- source_resistance_ohm: 50
- paths: 4
