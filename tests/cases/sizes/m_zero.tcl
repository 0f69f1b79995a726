# Test input for tests/sizes.test: m 0, just below the least finger count (1).
device xm_a nfet_01v8 w 1 l 0.35 m 0 eq {e} src {s}
