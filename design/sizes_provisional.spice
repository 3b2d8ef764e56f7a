* Provisional sizes (W, L in um; ibias = total array bias current in A), hand-derived and checked by
* scratch corner sweeps (tt/27, ss/-40, ff/125). Same names as the lead's design/sizes.spice.
* Per-cell tail I = ibias/8 = 4.2 uA (2.1 uA was too slow for 1-LSB < 1 us). nfet/pfet bias units
* (M6, M8, MB2) at W/L = 16/2 (wta) and 32/2 (lta), low density so the tail saturates at ~0.1 V.
* Ratios to the tail: sink M7 alpha = 0.38 (wta) / 0.35 (lta); steering tail Ms4 s = 3.4 (wta) /
* 3.5 (lta); keep-alive Ms5 = 1/8. Load: cap_mim_m3_1 7 x 7 um (~0.1 pF).
.param wta_m1_w=100 wta_m1_l=0.5
.param wta_m2_w=10 wta_m2_l=1
.param wta_m3_w=10 wta_m3_l=1
.param wta_m4_w=10 wta_m4_l=1
.param wta_m5_w=10 wta_m5_l=1
.param wta_m6_w=16 wta_m6_l=2
.param wta_m7_w=6.08 wta_m7_l=2
.param wta_m8_w=16 wta_m8_l=2
.param wta_ms1_w=10 wta_ms1_l=1
.param wta_ms2_w=10 wta_ms2_l=1
.param wta_ms3_w=10 wta_ms3_l=1
.param wta_ms4_w=54.4 wta_ms4_l=2
.param wta_ms5_w=2 wta_ms5_l=2
.param wta_mb1_w=1 wta_mb1_l=4
.param wta_mb2_w=16 wta_mb2_l=2
.param wta_cl_w=7 wta_cl_l=7
.param wta_ibias=3.36e-05 lta_ibias=3.36e-05
.param lta_m1_w=100 lta_m1_l=0.5
.param lta_m2_w=4 lta_m2_l=1
.param lta_m3_w=4 lta_m3_l=1
.param lta_m4_w=4 lta_m4_l=1
.param lta_m5_w=4 lta_m5_l=1
.param lta_m6_w=32 lta_m6_l=2
.param lta_m7_w=11.2 lta_m7_l=2
.param lta_m8_w=32 lta_m8_l=2
.param lta_ms1_w=10 lta_ms1_l=1
.param lta_ms2_w=4 lta_ms2_l=1
.param lta_ms3_w=4 lta_ms3_l=1
.param lta_ms4_w=112 lta_ms4_l=2
.param lta_ms5_w=4 lta_ms5_l=2
.param lta_mb1_w=0.5 lta_mb1_l=4
.param lta_mb2_w=32 lta_mb2_l=2
.param lta_cl_w=7 lta_cl_l=7
