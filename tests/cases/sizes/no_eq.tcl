# Test input for tests/sizes.test: a device line without its eq text.
device xm_a nfet_01v8 w 1 l 0.35 m 1 src {s}
