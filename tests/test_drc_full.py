"""Every Magic DRC of the library runs the kit's full style, and a run in any other style is an
error (issue 58).

Until issue 58 nothing showed which style ran: every placement the library checks is clean in
drc(fast) as in drc(full), so a copy whose driver said drc(fast) passed all of .ci/run. Now:
- The case tests/fixtures/c-drc-full (a copy of ../shared/cases/c-drc-full): nudge_sc__clkinv_1's
  .mag at 419ecc2, alone, no tap beside it. The cells' driver (magic.drc: the tapped and array
  placements, the sizing loop) and the blocks' driver (blocks.magic_drc: a GDS read and
  flattened, here Magic's GDS of the same cell) must each report the counts the case's README
  gives: nwell.4 1, LU.3 2, LU.2 2.
- Those rules are stated in the kit's sky130A.tech under `variants (full)` only (read from the
  file here), so a run that reports them ran rules a fast run does not.
- Every cell of the library as `make` builds it, in one row 10 um apart, no tap among them but
  the tap cell: each rule Magic reports is a full-only rule of the kit's file, and the nwell.4
  boxes are as many as the cells with an nwell and no N+ tap.
- Copies of the driver's script with the style faulted (each a deliberate test bug, its first
  line says so): drc(fast), drc(routing), the style line removed, misspelt, and set only after
  the check. Each must be an error in both drivers.
- drc_counts on made-up logs: the style lines missing, one of two, another style, out of order
  with the counts; a count line that does not parse.
- README's "How each check is done" 1 names the style the driver sets.
"""
from __future__ import annotations

import functools
import re
import shutil
from pathlib import Path

import pytest

from nudgeflops import blocks, flow, magic, spec, tech

CASE = Path(__file__).parent / "fixtures" / "c-drc-full"
CASE_CELL = "nudge_sc__clkinv_1"
NWELL4 = "All nwells must contain metal-connected N+ taps (nwell.4)"
# the case README's counts (Magic 8.3, the kit's sky130A.magicrc, drc(full), on the cell alone)
CASE_COUNTS = {NWELL4: 1,
               "P-diff distance to N-tap must be < 15.0um (LU.3)": 2,
               "N-diff distance to P-tap must be < 15.0um (LU.2)": 2}
ROOT = Path(__file__).resolve().parents[1]
_TAG = re.compile(r'\(([^()"]+)\)"')


@functools.lru_cache(maxsize=None)
def kit_rule_variants() -> dict[str, set[str]]:
    """{rule tag: the DRC styles of the kit's sky130A.tech whose statements name it}, read from
    the file's drc section (tech.magic_drc_section): each statement belongs to the `variants` line
    above it (`*` is every style of the section)."""
    body = tech.magic_drc_section()
    styles: list[str] = []
    current: set[str] = set()
    found: dict[str, set[str]] = {}
    for line in body.splitlines():
        words = line.split()
        if words[:2] == ["style", "drc"] and words[2:3] == ["variants"]:
            styles = re.findall(r"\(([^()]*)\)", " ".join(words[3:]))
            current = set(styles)
        elif words[:1] == ["variants"]:
            names = " ".join(words[1:])
            current = set(styles) if names == "*" else set(re.findall(r"\(([^()]*)\)", names))
        elif line.strip() and not line.strip().startswith("#"):
            for tag in _TAG.findall(line):   # a message on a line of its own keeps the variants above
                found.setdefault(tag, set()).update(current)
    assert styles == ["fast", "full", "routing"], styles
    return found


def full_only_rules() -> set[str]:
    return {tag for tag, where in kit_rule_variants().items() if where == {"full"}}


def tag(message: str) -> str:
    m = re.search(r"\(([^()]+)\)\s*$", message)
    assert m, f"a Magic rule message with no rule name: {message!r}"
    return m.group(1)


@pytest.fixture(scope="module")
def case_dir(tmp_path_factory) -> Path:
    """The case's .mag, copied (the shared case is read-only)."""
    folder = tmp_path_factory.mktemp("c-drc-full")
    shutil.copy(CASE / f"{CASE_CELL}.mag", folder)
    return folder


@pytest.fixture(scope="module")
def case_gds(case_dir, tmp_path_factory) -> Path:
    work = tmp_path_factory.mktemp("c-drc-full-gds")
    return magic.write_gds(CASE_CELL, work, [case_dir], work / f"{CASE_CELL}.gds")


def test_the_case_rules_are_full_only_in_the_kit():
    only = full_only_rules()
    assert {tag(m) for m in CASE_COUNTS} <= only, sorted(only)
    # and the kit's file does state fast-style rules (the reading above is not empty-handed)
    assert any("fast" in where for where in kit_rule_variants().values())


def test_the_cells_driver_reports_the_case_counts(case_dir, tmp_path):
    assert magic.drc(CASE_CELL, tmp_path, [case_dir]) == CASE_COUNTS


def test_the_blocks_driver_reports_the_case_counts(case_gds, tmp_path):
    assert blocks.magic_drc(case_gds, CASE_CELL, tmp_path) == CASE_COUNTS


@pytest.fixture(scope="module")
def built():
    return flow.build_all()


def test_every_cell_untapped_reports_only_full_style_rules(built, tmp_path):
    """Every cell as `make` builds it, in one row, 10 um apart (no two share an nwell; one Magic
    run): every rule reported is full-only in the kit's file, and the nwell.4 boxes are as many
    as the cells with an nwell and no N+ tap (a fast run reports none of these)."""
    from nudgeflops import layout
    w = flow.widths()
    gap = tech.um(10.0)
    placements, x, untapped = [], 0, 0
    for cell in spec.all_cells():
        placements.append((cell.name, x, 0, False, w[cell.name]))
        x += w[cell.name] + gap
        lines = (flow.MAG / f"{cell.name}.mag").read_text().splitlines()
        if "<< nwell >>" in lines and not {"<< nsubdiff >>", "<< nsubdiffcont >>"} & set(lines):
            untapped += 1
    assert untapped >= 4, "fewer untapped cells than the library's flops"
    spread = layout.parent_mag("spread_alone", placements, tmp_path)
    found = magic.drc(spread.stem, tmp_path / "run", [tmp_path, flow.MAG])
    assert {tag(m) for m in found} <= full_only_rules(), found
    assert found.get(NWELL4) == untapped, found


# --- the driver's script with its style faulted: deliberate test bugs -------------------------
def _faulted(description: str, new_text: str) -> str:
    return f"# DELIBERATE TEST BUG (tests/test_drc_full.py): {description}\n{new_text}"


STYLE_LINE = "drc style drc(full)\n"   # the style the mission names (README, How each check is done 1)
FAULTS = {
    "fast": lambda s: s.replace(STYLE_LINE, "drc style drc(fast)\n"),
    "routing": lambda s: s.replace(STYLE_LINE, "drc style drc(routing)\n"),
    "removed": lambda s: s.replace(STYLE_LINE, ""),
    "misspelt": lambda s: s.replace(STYLE_LINE, "drc style drc(Full)\n"),
    "after_the_check": lambda s: s.replace(STYLE_LINE, "").replace("drc catchup\n", f"drc catchup\n{STYLE_LINE}"),
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_a_driver_in_another_style_is_an_error(fault, case_dir, case_gds, tmp_path, monkeypatch):
    text = FAULTS[fault](magic.DRC_TCL)
    assert text != magic.DRC_TCL and STYLE_LINE.strip() not in text.split("drc check")[0], fault
    monkeypatch.setattr(magic, "DRC_TCL", _faulted(f"the DRC style {fault}", text))
    with pytest.raises(magic.MagicError, match="ran in style"):
        magic.drc(CASE_CELL, tmp_path / "cells", [case_dir])
    with pytest.raises(magic.MagicError, match="ran in style"):
        blocks.magic_drc(case_gds, CASE_CELL, tmp_path / "blocks")


# --- drc_counts on made-up logs ----------------------------------------------------------------
M = magic.DRC_MARK
GOOD = [f"{M}|style|drc(full)", f"{M}|style|drc(full)", f"{M}|2|a rule (x.1)", f"{M}|done"]


def test_a_made_up_log_in_full_style_is_read():
    assert magic.drc_counts("\n".join(GOOD), "c", Path("log")) == {"a rule (x.1)": 2}
    clean = [GOOD[0], GOOD[1], GOOD[3]]
    assert magic.drc_counts("\n".join(clean), "c", Path("log")) == {}


@pytest.mark.parametrize("lines", [
    [GOOD[2], GOOD[3]],                                       # no style line
    [GOOD[0], GOOD[2], GOOD[3]],                              # one of two
    [f"{M}|style|drc(fast)", GOOD[1], GOOD[2], GOOD[3]],      # fast before the check
    [GOOD[0], f"{M}|style|drc(fast)", GOOD[2], GOOD[3]],      # fast after it
    [f"{M}|style|drc(routing)"] * 2 + GOOD[2:],
    [f"{M}|style|"] * 2 + GOOD[2:],                           # Magic returned no style
    GOOD[:2] + [f"{M}|two|a rule (x.1)", GOOD[3]],             # a count that is not a number
    GOOD[:2] + [f"{M}|2", GOOD[3]],                            # a count with no rule
    GOOD[:3],                                                 # not finished
], ids=["none", "one", "fast_before", "fast_after", "routing", "empty", "count_word", "no_rule", "unfinished"])
def test_a_made_up_log_in_another_style_or_garbled_is_an_error(lines):
    with pytest.raises(magic.MagicError):
        magic.drc_counts("\n".join(lines), "c", Path("log"))


def test_readme_names_the_style_the_driver_sets():
    readme = (ROOT / "README.md").read_text()
    stated = re.search(r"1\. \*\*Magic DRC\*\*, `drc style ([^`]+)`", readme)
    assert stated and stated.group(1) == magic.DRC_STYLE == "drc(full)"
    assert STYLE_LINE in magic.DRC_TCL
