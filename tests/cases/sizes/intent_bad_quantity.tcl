# Test input for tests/sizes.test: intent for a quantity other than id, gm and gds.
device xm_a nfet_01v8 w 1 l 0.35 m 1 eq {e} src {s}
intent xm_a tt track vth 0.4
