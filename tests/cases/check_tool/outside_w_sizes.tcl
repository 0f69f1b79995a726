# Sizes of the tool check's test cell tests/cases/check_tool/outside_w.spice,
# written for tests/check_tool.test.
device xm_bias pfet_01v8_lvt w 5 l 0.5 m 2 eq {test cell} src {tests/check_tool.test}
device xm_inh_p pfet_01v8_lvt w 2 l 0.35 m 1 eq {test cell} src {tests/check_tool.test}
device xm_wide nfet_01v8 w 12 l 0.35 m 1 eq {test cell} src {tests/check_tool.test}
