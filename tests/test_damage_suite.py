"""Every damage kind, on every cell where it applies, is caught by the checks named for it;
the suite writes reports/damage.md."""
from nudgeflops import damage


def test_every_damage_is_caught():
    rows = damage.run_suite()
    missed = [r for r in rows if r["checks"] and not all(r["checks"].values())]
    assert not missed, missed
    kinds_applied = {r["damage"] for r in rows if r["checks"]}
    assert {"spacing", "contact", "swap", "inner_cut", "lef_pin", "liberty"} <= kinds_applied
