# nudge_sc__dffcn_1

See spec.yaml for the circuit, the flag's window and when ERR is valid.

## Results

