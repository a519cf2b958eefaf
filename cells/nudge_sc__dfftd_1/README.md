# nudge_sc__dfftd_1

See spec.yaml for the circuit, the flag's window and when ERR is valid.

## Results

