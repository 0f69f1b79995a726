# Sizes of the tool check's test cell tests/cases/check_tool/rules.spice,
# written for tests/check_tool.test; no intent lines (the tests add them).
device xm_bias pfet_01v8_lvt w 5 l 0.5 m 2 eq {test cell} src {tests/check_tool.test}
device xm_leg_042 pfet_01v8_lvt w 5 l 0.5 m 1 eq {test cell} src {tests/check_tool.test}
device xm_dio_042 nfet_01v8 w 0.42 l 0.35 m 2 eq {test cell} src {tests/check_tool.test}
device xm_leg_la pfet_01v8_lvt w 5 l 0.5 m 1 eq {test cell} src {tests/check_tool.test}
device xm_dio_la nfet_01v8 w 1 l 0.35 m 1 eq {test cell} src {tests/check_tool.test}
device xm_leg_lb pfet_01v8_lvt w 5 l 0.5 m 1 eq {test cell} src {tests/check_tool.test}
device xm_dio_lb nfet_01v8 w 1 l 0.35 m 1 eq {test cell} src {tests/check_tool.test}
device xm_leg_15 pfet_01v8_lvt w 5 l 0.5 m 1 eq {test cell} src {tests/check_tool.test}
device xm_dio_15 nfet_01v8 w 1.5 l 0.35 m 1 eq {test cell} src {tests/check_tool.test}
device xm_leg_2 pfet_01v8_lvt w 5 l 0.5 m 1 eq {test cell} src {tests/check_tool.test}
device xm_dio_2 nfet_01v8 w 2 l 0.35 m 1 eq {test cell} src {tests/check_tool.test}
device xm_leg_5 pfet_01v8_lvt w 5 l 0.5 m 1 eq {test cell} src {tests/check_tool.test}
device xm_dio_5 nfet_01v8 w 5 l 0.35 m 1 eq {test cell} src {tests/check_tool.test}
device xm_leg_10 pfet_01v8_lvt w 5 l 0.5 m 1 eq {test cell} src {tests/check_tool.test}
device xm_dio_10 nfet_01v8 w 10 l 0.35 m 1 eq {test cell} src {tests/check_tool.test}
device xm_leg_10l pfet_01v8_lvt w 5 l 0.5 m 1 eq {test cell} src {tests/check_tool.test}
device xm_dio_10l nfet_01v8_lvt w 10 l 0.5 m 1 eq {test cell} src {tests/check_tool.test}
device xm_snk_10p nfet_01v8 w 5 l 0.35 m 1 eq {test cell} src {tests/check_tool.test}
device xm_pdi_10 pfet_01v8 w 10 l 0.5 m 1 eq {test cell} src {tests/check_tool.test}
device xm_leg_w10 pfet_01v8_lvt w 10 l 0.5 m 1 eq {test cell} src {tests/check_tool.test}
device xm_dio_w10 nfet_01v8 w 2 l 0.35 m 1 eq {test cell} src {tests/check_tool.test}
device xm_sw nfet_01v8 w 2 l 0.35 m 2 eq {test cell} src {tests/check_tool.test}
device xc_held cap_mim_m3_1 w 2 l 2 eq {test cell} src {tests/check_tool.test}
device xm_inh_p pfet_01v8_lvt w 2 l 0.35 m 1 eq {test cell} src {tests/check_tool.test}
device xm_inh_n nfet_01v8 w 1 l 0.35 m 1 eq {test cell} src {tests/check_tool.test}
device xm_inl_p pfet_01v8_lvt w 2 l 0.35 m 1 eq {test cell} src {tests/check_tool.test}
device xm_inl_n nfet_01v8 w 1 l 0.35 m 1 eq {test cell} src {tests/check_tool.test}
