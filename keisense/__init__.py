"""Layout primitives and sense-amplifier blocks for the SG13G2 1.2 V devices."""
