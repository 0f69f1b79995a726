# Test input for tests/sizes.test: intent at a phase that is neither track nor decide.
device xm_a nfet_01v8 w 1 l 0.35 m 1 eq {e} src {s}
intent xm_a tt hold id 1e-05
