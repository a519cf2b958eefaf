# The windows cells/<cell>/spec.yaml stated at 097ec05 (flag: corners), read there with
# `git show 097ec05:cells/<cell>/spec.yaml`: what tests/fixtures/c-flag-window (issue 42) was
# judged against. The cells broke them between the flag test's 50 ps grid points.
nudge_sc__dffsl_1:
  tt: {window_ps: [40, 1350], guard_ps: 105, capture_ps: 30, step_ps: 50}
  ss: {window_ps: [50, 1370], guard_ps: 155, capture_ps: 45, step_ps: 50}
nudge_sc__dffcn_1:
  tt: {window_ps: [-488, 22], guard_ps: 73, capture_ps: 22, step_ps: 40}
  ss: {window_ps: [-948, 25], guard_ps: 105, capture_ps: 22, step_ps: 50}
