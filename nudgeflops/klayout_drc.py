"""The kit's KLayout deck (sky130A_mr.drc) on a GDS, in batch, with every check group on.

Without ``-rd feol=1 -rd beol=1 -rd offgrid=1`` the deck checks nothing, so they are always set.
Paths are absolute: the deck takes a relative report path relative to the GDS folder.

The deck runs on whatever it is given: on a GDS whose top cell is empty, or that lacks the named
top cell, it reports nothing, as for a clean cell. So the GDS is read first (the top cell must be
there and hold shapes), and the report must be this run's (the old one is removed first), name
the top cell, and list a rule of each of the three groups (a group that did not run lists none).
"""
from __future__ import annotations

import subprocess
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from . import tech

# one rule the deck lists in its report for each group it ran (feol, beol, offgrid)
GROUP_RULES = {"feol": "poly.1a", "beol": "m1.1", "offgrid": "m1_OFFGRID"}


class KlayoutDrcError(RuntimeError):
    """The deck did not judge the cell (bad input, or no report of this run): never a verdict."""


def check_gds(gds: Path, top: str) -> None:
    """KlayoutDrcError unless ``gds`` reads, holds cell ``top`` and that cell (its hierarchy
    included) holds at least one shape."""
    import klayout.db as kdb
    if not gds.is_file():
        raise KlayoutDrcError(f"no GDS {gds}")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as exc:
        raise KlayoutDrcError(f"{gds} does not read: {exc}") from None
    cell = layout.cell(top)
    if cell is None:
        raise KlayoutDrcError(f"{gds} has no cell {top}")
    if cell.bbox().empty():
        raise KlayoutDrcError(f"{gds}: cell {top} holds no shapes")


def run(gds: Path, top: str, report: Path, threads: int = 1) -> Counter:
    """Run the deck; {rule category: number of items} of what it reported."""
    klayout = tech.require_tool("klayout")
    check_gds(gds, top)
    report = report.resolve()
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)   # only what this run writes is read
    cmd = [klayout, "-b", "-r", str(tech.klayout_deck()),
           "-rd", f"input={gds.resolve()}", "-rd", f"top_cell={top}", "-rd", f"report={report}",
           "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", f"thr={threads}"]
    proc = tech.run_tool(cmd, 900, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    report.with_suffix(".log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not report.is_file():
        raise KlayoutDrcError(f"KLayout deck failed on {gds} (exit {proc.returncode}); see {report.with_suffix('.log')}")
    return count_items(report, top)


def count_items(report: Path, top: str | None = None) -> Counter:
    """{category: items} of a report; KlayoutDrcError when it does not parse, names another top
    cell than ``top``, or misses a rule of one of the deck's groups."""
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as exc:
        raise KlayoutDrcError(f"{report} does not parse: {exc}") from None
    if top is not None and (root.findtext("top-cell") or "").strip() != top:
        raise KlayoutDrcError(f"{report} is of top cell {root.findtext('top-cell')!r}, not {top}")
    rules = {(c.findtext("name") or "").strip("'") for c in root.iter("category")}
    missing = [f"{g} ({r})" for g, r in GROUP_RULES.items() if r not in rules]
    if missing:
        raise KlayoutDrcError(f"{report} lists no rule of the group(s) {', '.join(missing)}: the deck did not run them")
    counts: Counter = Counter()
    for item in root.iter("item"):
        cat = item.findtext("category", default="?").strip("'")
        counts[cat] += 1
    return counts
