Bad inputs written by the project for tests/test_errors.py: a copy of nudge_sc__clkinv_1's
spec.yaml with an unknown key (`colour`), and of its layout.yaml with a misspelt parameter (`wn`).
