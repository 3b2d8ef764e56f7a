# Short-form rows that are known to FAIL today, each with the open issue that owns it. `make check`
# still prints them as FAIL; tests/test_arrays.py fails on any failure NOT listed here.
# issue 3: the LTA's 1-LSB decision at ff/125 C takes 1.3-2.1 us (limit 1 us; 0.65-0.90 us at tt/27 and
# ss/-40). While the loser decides, the steering sinks most of the tail out of CN; at 0.5 V input at
# ff/125 CN falls to 0.44 V and the pfet input pair keeps 55 mV over the NMOS mirror input (triode):
# its gain collapses (reports/steering.md section 5). Needs a structural change, not a retune.
- {row: delay_1lsb, block: lta, corner: ff/125C, issue: 3}
# issue 5 (post-layout, `stage: post`; `make post`, tests/test_post.py): every decision on the extracted
# (R+C) arrays is correct, but the 1-LSB decision is 1.3-2.0x slower than on design/ (WTA ss/-40 at 0.5 V:
# 1.09 against 0.60 us; LTA ff/125 4.2 us); R+C is slower than C-only, so the arrays' wiring resistance
# matters, not only capacitance (reports/signoff.md). The arrays need more speed margin.
- {row: delay_1lsb, block: wta, corner: ss/-40C, issue: 5, stage: post}
- {row: delay_1lsb, block: lta, corner: tt/27C, issue: 5, stage: post}
- {row: delay_1lsb, block: lta, corner: ff/125C, issue: 5, stage: post}
