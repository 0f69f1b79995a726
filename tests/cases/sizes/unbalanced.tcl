# Test input for tests/sizes.test: an unbalanced brace (a garbled file).
device xm_a nfet_01v8 w 1 l 0.35 m 1 eq {e src {s}
