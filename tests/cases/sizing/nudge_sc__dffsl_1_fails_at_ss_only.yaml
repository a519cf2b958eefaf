# A test input of the project's (tests/test_sizeloop.py): a sizing of nudge_sc__dffsl_1 that fails
# the flag test at ss alone (trial 8 of `python -m nudgeflops size nudge_sc__dffsl_1 --trials 200
# --seed 1` on 313bdc0, after issue 42's flag test; 93 of the candidates it evaluated fail at ss
# alone): rising D at ss leaves ERR low or at no logic level from about 1197 ps, inside the window
# less its guard (1367 - 160 = 1207 ps), while tt holds with 15 ps to spare and every other bound
# is met. evaluate() must find its flag test failing at ss and passing at tt, and the loop must
# call it infeasible for that alone.
widths_um:
  MN1: 0.4
  MP1: 0.575
  MN2: 0.36
  MP2: 0.57
  MN3: 0.42
  MP3: 0.57
  MN4: 0.42
  MP4: 0.555
  MN5: 0.375
  MP5: 0.575
  MN6: 0.375
  MP6: 0.575
  MN7: 0.4
  MP7: 0.525
  MN8: 0.385
  MP8: 0.52
  MN9: 0.395
  MP9: 0.505
  MN10: 0.395
  MP10: 0.525
  MN11: 0.405
  MP11: 0.6
  MN12: 0.36
  MP12: 0.525
  MN13: 0.395
  MP13: 0.55
  MN14: 0.375
  MP14: 0.42
  MN15: 0.375
  MP15: 0.42
  MN16: 0.365
  MP16: 0.57
  MN17: 0.42
  MP17: 0.57
  MN19: 0.395
  MP19: 0.51
