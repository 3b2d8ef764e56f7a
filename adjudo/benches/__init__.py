"""Array benches (issue 3): step, ties, power, offset, mc. Each is `python -m adjudo.benches.<name>`;
shared deck assembly, instruments, faults and thresholds live in `common`."""
