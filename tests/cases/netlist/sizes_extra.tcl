# Test input for tests/netlist.test (written here): topo_good.spice's sizes
# and one more device, xm_ghost, that the topology does not have.

device xc_hold cap_mim_m3_1 w 2 l 2 eq {test} src {test}
device xm_p pfet_01v8_lvt w 2 l 0.35 m 3 eq {test} src {test}
device xm_n nfet_01v8 w 1 l 0.35 m 2 eq {test} src {test}
device xr_load res_high_po w 0.35 l 9.1 eq {test} src {test}
device xm_ghost nfet_01v8 w 1 l 0.35 m 1 eq {test} src {test}
