# INTERIM: the first cut's sizes transcribed from its hand-written schematic;
# `sucsize size quantizer` will generate this file (issue 4).

device xm_bias pfet_01v8_lvt w 5 l 0.5 m 2 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_buf_tail pfet_01v8_lvt w 5 l 0.5 m 64 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_pre_tail pfet_01v8_lvt w 5 l 0.5 m 4 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_buf_a pfet_01v8_lvt w 5 l 0.35 m 24 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_buf_b pfet_01v8_lvt w 5 l 0.35 m 24 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xr_buf_a res_high_po w 2.85 l 4.6 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xr_buf_b res_high_po w 2.85 l 4.6 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_sw_a nfet_01v8 w 2 l 0.35 m 3 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_sw_b nfet_01v8 w 2 l 0.35 m 3 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_swd_a nfet_01v8 w 1 l 0.35 m 3 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_swd_b nfet_01v8 w 1 l 0.35 m 3 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xc_hold_a cap_mim_m3_1 w 2 l 2 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xc_hold_b cap_mim_m3_1 w 2 l 2 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_pre_a pfet_01v8_lvt w 2 l 0.35 m 8 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_pre_b pfet_01v8_lvt w 2 l 0.35 m 8 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xr_pre_a res_high_po w 0.35 l 9.1 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xr_pre_b res_high_po w 0.35 l 9.1 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_lat_tail pfet_01v8_lvt w 2 l 0.35 m 8 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_lat_ina pfet_01v8_lvt w 2 l 0.35 m 4 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_lat_inb pfet_01v8_lvt w 2 l 0.35 m 4 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_lat_pa pfet_01v8_lvt w 2 l 0.35 m 2 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_lat_pb pfet_01v8_lvt w 2 l 0.35 m 2 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_lat_na nfet_01v8 w 1 l 0.35 m 2 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_lat_nb nfet_01v8 w 1 l 0.35 m 2 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_rst_xa nfet_01v8 w 1 l 0.35 m 1 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_rst_xb nfet_01v8 w 1 l 0.35 m 1 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_rst_la nfet_01v8 w 1 l 0.35 m 1 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_rst_lb nfet_01v8 w 1 l 0.35 m 1 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_oa1_p pfet_01v8_lvt w 2 l 0.35 m 1 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_oa1_n nfet_01v8 w 1 l 0.35 m 1 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_oa2_p pfet_01v8_lvt w 2 l 0.35 m 2 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_oa2_n nfet_01v8 w 1 l 0.35 m 2 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_ob1_p pfet_01v8_lvt w 2 l 0.35 m 1 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_ob1_n nfet_01v8 w 1 l 0.35 m 1 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_ob2_p pfet_01v8_lvt w 2 l 0.35 m 2 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_ob2_n nfet_01v8 w 1 l 0.35 m 2 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_latb_p pfet_01v8_lvt w 2 l 0.35 m 4 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_latb_n nfet_01v8 w 1 l 0.35 m 4 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_trkb_p pfet_01v8_lvt w 2 l 0.35 m 1 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_trkb_n nfet_01v8 w 1 l 0.35 m 1 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_trkd_p pfet_01v8_lvt w 2 l 0.35 m 2 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_trkd_n nfet_01v8 w 1 l 0.35 m 2 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_trkx_p pfet_01v8_lvt w 2 l 0.35 m 1 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
device xm_trkx_n nfet_01v8 w 1 l 0.35 m 1 \
    eq {first cut, hand-sized} \
    src {quantizer sizing notes (first cut)}
