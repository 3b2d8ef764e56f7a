# Short-form rows that are known to FAIL today, each with the open issue that owns it. `make check`
# still prints them as FAIL; tests/test_arrays.py fails on any failure NOT listed here.
# issue 3: the LTA's 1-LSB decision at ff/125 C takes 1.2-1.9 us (limit 1 us; 0.7-0.96 us at tt/27 and
# ss/-40). At 125 C a 1-LSB step moves only 28 % of a weak-inversion pfet pair's current, and the
# steering loop's compensation (CC, reports/steering.md) slows the swing; at the bottom of the input
# range the pfet input pair has little drain headroom. Not solved by a retune in this session.
- {row: delay_1lsb, block: lta, corner: ff/125C, issue: 3}
# issue 5 (post-layout, `stage: post`; `make post`, tests/test_post.py): on the extracted arrays the 1-LSB
# decision is 25-40 % slower than on design/ (1.9x for the LTA at ff/125 C: R+C 3.5 us); the R+C
# extraction is slower than the C-only one (LTA tt/27 1.33 against 1.11 us), so wiring resistance in the
# arrays matters, not only capacitance (reports/signoff.md). The arrays need more speed margin.
- {row: delay_1lsb, block: wta, corner: ff/125C, issue: 5, stage: post}
- {row: delay_1lsb, block: lta, corner: tt/27C, issue: 5, stage: post}
- {row: delay_1lsb, block: lta, corner: ss/-40C, issue: 5, stage: post}
- {row: delay_1lsb, block: lta, corner: ff/125C, issue: 5, stage: post}
