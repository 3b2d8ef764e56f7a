# Short-form rows that are known to FAIL today, each with the open issue that owns it. `make check`
# still prints them as FAIL; tests/test_arrays.py fails on any failure NOT listed here.
# (The LTA's pre-layout 1-LSB delay at ff/125 C, 2.13 us, passes since M1's n-well moved to VDD and the
# LTA took alpha 0.42 / steer 3.1 / cc 7.5: 0.97 us; reports/steering.md section 6.)
# issue 5 (post-layout, `stage: post`; `make post`, tests/test_post.py): every decision on the extracted
# (R+C) arrays is correct and every other post-layout delay passes since the power straps (WTA 0.74 /
# 0.90 / 0.83 us, LTA 0.82 / 0.72 us at tt/27, ss/-40, ff/125), but the LTA's 1-LSB decision at ff/125 C
# takes 1.35 us on the extracted array against 0.97 us on design/: the wiring adds ~45 fF to every
# output and ~0.4 pF to CN (reports/signoff.md). The LTA needs about 30 % more speed at 125 C.
- {row: delay_1lsb, block: lta, corner: ff/125C, issue: 5, stage: post}
