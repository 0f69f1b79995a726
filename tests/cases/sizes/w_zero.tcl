# Test input for tests/sizes.test: a width of 0 um, just past the limit (above zero).
device xm_a nfet_01v8 w 0 l 0.35 m 1 eq {e} src {s}
