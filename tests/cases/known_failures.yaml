# Short-form rows that are known to FAIL today, each with the open issue that owns it. `make check`
# still prints them as FAIL; tests/test_arrays.py fails on any failure NOT listed here.
# issue 3: tied top inputs settle where each tied cell's Ms1 steers its share of the current; that
# symmetric level (0.79-1.03 V measured) straddles the restoring buffer's threshold (0.76-0.84 V), and
# the decided winner itself is held at only 1.0-1.3 V by its own steering (ties.json detail). Needs a
# structural change (hysteresis / positive feedback on OUT), not a retune: reports/steering.md.
- {row: ties_multiple_winners, block: wta, corner: tt/27C, issue: 3}
- {row: ties_multiple_winners, block: wta, corner: ss/-40C, issue: 3}
- {row: ties_multiple_winners, block: wta, corner: ff/125C, issue: 3}
# issue 3: the LTA's 1-LSB decision at ff/125 C takes 1.92 us (limit 1 us); at 27 C 0.5 us.
- {row: delay_1lsb, block: lta, corner: ff/125C, issue: 3}
# issue 4: after a 1 ns supply ramp or a PD release at ff/125 C the WTA's steering loop starts in an
# undecided state and takes ~15 us (ramp 1 ns) or never decides (1 us ramp, PD release) with the PTAT
# bias current (1.4x nominal at 125 C); the same 1-LSB pattern decides in 459 ns when the bias is
# already up (core_step). A start-up dynamic of the cell, not of the reference.
- {row: t_valid_powerup, block: core, corner: ff/125C, issue: 4}
