# Inputs of the gm/ID sizing (adjudo/sizing.py, `make size`). Change a figure here and re-run
# `make size`: design/sizes.spice and reports/sizing.md are re-dimensioned from the lookup tables.
#
# The paper's method (reference 000, section 4): gm/ID of 30 for M1 and 25 elsewhere, C_L = 0.1 pF,
# GBW = 100 MHz -> gm1 = 2 pi GBW C_L = 62.8 uS and I_D1 = gm1 / 30 = 2.09 uA.
paper:
  gbw: 100.0e6          # Hz
  cl: 0.1e-12           # F, the buffer input, drawn as cap_mim_m3_1
  gmid_m1: 30.0         # 1/V
  gmid_other: 25.0      # 1/V
# The corner at which the gm/ID figures are taken. SKY130's weak-inversion ceiling of gm/ID is
# about 35 at -40 C, 27 at 27 C and 20 at 125 C (nfet_01v8 L=1, KIT-NOTES; our LUT confirms):
# gm/ID = 30 exists only when cold. We size at tt/-40 C, where the paper's figures are reachable
# and give the paper's inversion levels; the same devices at 27 and 125 C are evaluated from the
# LUT in reports/sizing.md. The bias is PTAT, so the current rises with T as gm/ID falls (~1/T in
# weak inversion), which holds gm1 (and GBW) roughly constant: see reports/hand-analysis.md.
sizing_corner: [tt, -40]
supply: 1.8
vin_mid: 0.9            # V, common input level at which bias points are evaluated
# Precision (paper eq. 1): 6 bits over a 0.8 V range, the output swinging 0.9 * VDD, with a
# factor 2 of margin -> A_v0 >= 2 * 64 * (0.9 * 1.8 / 0.8) = 259. The output devices' L is the
# shortest in the LUT grid whose Early voltage gives that gain with the cascoded output.
bits: 6
input_range: [0.5, 1.3]
gain_margin: 2.0
# Offset budget: sigma(offset) at most 4 mV (spec). M1 takes half of the variance and the
# PMOS (WTA) / NMOS (LTA) mirror the other half, referred by gm2/gm1; A_VT from reports/mismatch.md.
offset_sigma: 4.0e-3
avt_mv_um: {nfet_01v8: 3.81, pfet_01v8: 5.82, nfet_01v8_lvt: 5.35, pfet_01v8_lvt: 9.67}   # measured, reports/mismatch.md
# The steering tail current per cell as a fraction of the per-cell tail current (Ms4 sizing); the
# window that gives exactly one high output is measured in reports/steering.md.
steer_ratio: 0.5
# L grid the sizing may choose from (um)
l_grid: [0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0]
