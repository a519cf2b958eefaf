"""Every damage kind, on every cell where it applies, is caught by the checks named for it. The
suite writes build/damage/damage.md; the committed reports/damage.md must equal it."""
import damage


def test_every_damage_is_caught(damage_rows):
    rows = damage_rows
    v = damage.verdict(rows)
    assert not v["errors"], v["errors"]   # a case that did not run is never a catch
    assert not v["missed"], v["missed"]
    kinds_applied = {r["damage"] for r in rows if r["checks"]}
    assert {"spacing", "contact", "swap", "inner_cut", "lef_pin", "liberty"} <= kinds_applied


def test_committed_report_is_current(damage_rows):
    built = damage.REPORT_BUILT.read_text()
    assert damage.REPORT.read_text() == built, \
        "reports/damage.md differs from build/damage/damage.md: copy it (make damage-report)"
