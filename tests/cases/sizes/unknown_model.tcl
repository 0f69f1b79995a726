# Test input for tests/sizes.test: a model the reader does not know.
device xm_a nfet_05v0_nvt w 1 l 0.35 m 1 eq {e} src {s}
