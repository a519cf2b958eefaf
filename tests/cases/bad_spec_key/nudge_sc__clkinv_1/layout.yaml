generator: inverter
params:
  wn_um: 0.45
  wp_um: 0.9
  fingers: 1
