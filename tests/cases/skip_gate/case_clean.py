"""The same gate on a file with no gap: the run passes (tests/test_ci_rules.py)."""


def test_passes():
    assert True
