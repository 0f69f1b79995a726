# Test input for tests/sizes.test: a resistor of two bodies (a res_high_po is one body, m 1).
device xr_a res_high_po w 0.35 l 9.1 m 2 eq {e} src {s}
