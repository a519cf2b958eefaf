"""The kit's KLayout deck (sky130A_mr.drc) on a GDS, in batch, with every check group on.

Without ``-rd feol=1 -rd beol=1 -rd offgrid=1`` the deck checks nothing, so they are always set.
Paths are absolute: the deck takes a relative report path relative to the GDS folder.
"""
from __future__ import annotations

import subprocess
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from . import tech


def run(gds: Path, top: str, report: Path, threads: int = 1) -> Counter:
    """Run the deck; {rule category: number of items} of what it reported."""
    klayout = tech.require_tool("klayout")
    report = report.resolve()
    report.parent.mkdir(parents=True, exist_ok=True)
    if report.exists():
        report.unlink()
    cmd = [klayout, "-b", "-r", str(tech.klayout_deck()),
           "-rd", f"input={gds.resolve()}", "-rd", f"top_cell={top}", "-rd", f"report={report}",
           "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", f"thr={threads}"]
    proc = tech.run_tool(cmd, 900, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    report.with_suffix(".log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not report.is_file():
        raise RuntimeError(f"KLayout deck failed on {gds} (exit {proc.returncode}); see {report.with_suffix('.log')}")
    return count_items(report)


def count_items(report: Path) -> Counter:
    root = ET.parse(report).getroot()
    counts: Counter = Counter()
    for item in root.iter("item"):
        cat = item.findtext("category", default="?").strip("'")
        counts[cat] += 1
    return counts
