# Test input for tests/sizes.test: a well-formed sizes file (written here).
# One device of each kind, m left out on the capacitor, two intent lines.

device xm_in_a pfet_01v8_lvt w 2 l 0.35 m 8 \
    eq {gm/ID 12 at the preamp current} \
    src {sizing notes, section Preamplifier}
device xm_sw nfet_01v8 w 1 l 0.35 m 1 \
    eq {R_on below R_max} \
    src {thesis section 5.2, equation 5-10}
device xr_load res_high_po w 0.35 l 9.1 m 1 \
    eq {R = V / I} \
    src {sizing notes, section Buffer}
device xc_hold cap_mim_m3_1 w 2 l 2 \
    eq {kT/C share of the noise row} \
    src {sizing notes, section Track-and-hold}

intent xm_in_a tt decide id 5e-05 gm 0.0006
intent xm_sw ss_hot track gds 0.004
