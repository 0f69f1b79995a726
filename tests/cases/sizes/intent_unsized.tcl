# Test input for tests/sizes.test: intent for a device that the file does not size.
device xm_a nfet_01v8 w 1 l 0.35 m 1 eq {e} src {s}
intent xm_ghost tt track id 1e-05
