# Test input for tests/sizes.test: one device given twice.
device xm_a nfet_01v8 w 1 l 0.35 m 1 eq {e} src {s}
device xm_b nfet_01v8 w 1 l 0.35 m 1 eq {e} src {s}
device xm_a nfet_01v8 w 2 l 0.35 m 1 eq {e} src {s}
