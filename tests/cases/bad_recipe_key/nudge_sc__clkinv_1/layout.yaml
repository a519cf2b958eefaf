generator: inverter
params:
  wn: 0.45
  wp_um: 0.9
  fingers: 1
