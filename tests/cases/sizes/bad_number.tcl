# Test input for tests/sizes.test: a width that is not a plain decimal number (Tcl would read 0x10 as 16).
device xm_a nfet_01v8 w 0x10 l 0.35 m 1 eq {e} src {s}
