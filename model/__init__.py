"""Python model of ain_pad: clamp I-V, leakage, added capacitance and noise."""
