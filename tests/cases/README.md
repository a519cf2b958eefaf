Bad inputs written by the project for tests/test_errors.py: a copy of nudge_sc__clkinv_1's
spec.yaml with an unknown key (`colour`), and of its layout.yaml with a misspelt parameter (`wn`).

`pin_access/nudge_sc__dff_1.before.lef`: nudge_sc__dff_1's MACRO as lib/nudge_sc.lef held it before
its CLK got a pin lane (commit c25334b; CLK was two li1 islands joined by met1 that the LEF makes
OBS, and OpenROAD found no access point on it): tests/test_pin_access.py shows the check fails it.

`fake_ngspice/noconverge/ngspice`: a simulator that stops with ngspice's "Timestep too small" and
exit 1; `fake_magic/noextract/magic`: a Magic whose extraction scripts fail (every other script
runs in the real Magic). tests/test_sizing.py shows that the sizing loop's evaluation returns
either as an error of the candidate, with the message and the log, and goes on.

`fake_silent/<tool>/<tool>` (magic, netgen, klayout, xschem, ngspice, openroad): a tool that exits 0
and writes nothing. tests/test_garbled_inputs.py puts one on PATH beside the real outputs of an
earlier run and shows the check is an error, never a verdict read from the older file (issue 43).

`fake_early_exit/closed_stdin/ngspice` and `fake_early_exit/reads_one_byte/ngspice`: a simulator that
ends before it reads its commands, in the two orders the end can be seen in: its input already
closed when the first command is written (EPIPE), or its output ended after the command went into
the pipe. tests/test_garbled_inputs.py shows that both are a SimError of the run (an interactive
session, and the flag test on it), never a BrokenPipeError out of the library. The CI of 70fdfa7
failed on the first order, met by chance with fake_silent.
