# A test input of the project's (tests/test_sizeloop.py): the sizing of nudge_sc__dffsl_1 that the
# loop chose when it judged the flag test at tt alone (`python -m nudgeflops size nudge_sc__dffsl_1
# --trials 200 --seed 1` on a60a9a2, trial 89). `make check` then failed it at ss: falling D was
# flagged up to 1600 ps after the edge, past the window's end plus guard stated then (1370 + 155
# ps), and the flag vectors at ss mismatched. The flag test of then (a 50 ps grid read at VDD/2)
# passed it at tt; with each edge located (issue 42) its falling D is flagged to 1487.5 ps at tt,
# past the window's end plus guard at tt as well. evaluate() must find its flag test failing at
# both corners, and the loop must call it infeasible for that alone.
widths_um:
  MN1: 0.36
  MP1: 0.42
  MN2: 0.375
  MP2: 0.505
  MN3: 0.39
  MP3: 0.515
  MN4: 0.39
  MP4: 0.535
  MN5: 0.395
  MP5: 0.54
  MN6: 0.395
  MP6: 0.54
  MN7: 0.405
  MP7: 0.42
  MN8: 0.375
  MP8: 0.48
  MN9: 0.39
  MP9: 0.575
  MN10: 0.37
  MP10: 0.585
  MN11: 0.38
  MP11: 0.475
  MN12: 0.36
  MP12: 0.515
  MN13: 0.365
  MP13: 0.495
  MN14: 0.395
  MP14: 0.59
  MN15: 0.395
  MP15: 0.59
  MN16: 0.36
  MP16: 0.49
  MN17: 0.41
  MP17: 0.595
  MN19: 0.39
  MP19: 0.46
