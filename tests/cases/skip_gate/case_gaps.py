"""A test file the suite must refuse: one test passes, one is skipped, one xfails
(tests/test_ci_rules.py runs pytest on it and expects a failed run)."""
import pytest


def test_passes():
    assert True


@pytest.mark.skip(reason="a gap hidden as a skip")
def test_skipped():
    assert False


@pytest.mark.xfail(reason="a gap hidden as an expected failure")
def test_xfailed():
    assert False
