"""The kit's device models, as every bench loads them: the sections of the kit's
libs.tech/combined/sky130.lib.spice that the library simulates (SECTIONS), each cut down to what a
deck of this library can call.

Why: ngspice parses every file a section includes (models of every device of the kit: bipolars,
diodes, resistors, capacitors, RF and SONOS devices) before it simulates. On this machine that
took 8-10 s of CPU a run (FACTS.md measured 2.4 s on another machine), while the run of a short
deck took a fraction of a second; CI starts several hundred ngspice runs.

What the cut keeps, for each section: every top-level `.param`, `.option(s)` and `.func`
statement of the files the section includes (in their order, with their continuation lines),
and, whole, the `.subckt` ... `.ends` block of each device the cells are extracted to (DEVICES:
tech.NFET, tech.PFET and tech.NFET_NARROW, the names Magic writes). A device's model cards are
inside its block. Nothing is edited: each kept line is the kit's line. A device defined no time or
more than once in a section, an include that does not resolve, or a section missing from the kit
file stops the run (tech.SetupError). A deck that calls any other device fails in ngspice
("unknown subckt"): nothing falls back to the whole file.

The file is written to build/models/ (not committed; rewritten when the kit's text or this cut
changes), atomically, so parallel processes may ask for it at once.
"""
from __future__ import annotations

import functools
import os
import re
import tempfile
from pathlib import Path

from . import spice, tech

# the .lib sections the corners load, in spice.CORNERS' order (derived, not listed again)
SECTIONS = tuple(dict.fromkeys(c.lib for c in spice.CORNERS.values()))
DEVICES = (tech.NFET, tech.PFET, tech.NFET_NARROW)
KEEP_TOP = re.compile(r"^\.(param|options?|func)\b", re.IGNORECASE)
OUT_DIR = Path(__file__).resolve().parent.parent / "build" / "models"


def kit_file() -> Path:
    return tech.kit("libs.tech", "combined", "sky130.lib.spice")


def _section_lines(text: str, section: str, where: Path) -> list[str]:
    lines = text.splitlines()
    start = [i for i, ln in enumerate(lines) if re.fullmatch(rf"\.lib\s+{re.escape(section)}\s*", ln.strip(), re.I)]
    if len(start) != 1:
        raise tech.SetupError(f"{where}: {len(start)} sections `.lib {section}` (one is needed)")
    for j in range(start[0] + 1, len(lines)):
        if re.fullmatch(rf"\.endl(\s+{re.escape(section)})?\s*", lines[j].strip(), re.I):
            return lines[start[0] + 1:j]
    raise tech.SetupError(f"{where}: section {section} has no .endl")


def _expanded(lines: list[str], folder: Path, depth: int = 0) -> list[str]:
    """The section with every .include replaced by the included file's lines."""
    if depth > 20:
        raise tech.SetupError(f"{folder}: .include nested deeper than 20")
    out: list[str] = []
    for ln in lines:
        m = re.match(r"\s*\.inc(?:lude)?\s+\"?([^\"\s]+)\"?", ln, re.I)
        if m:
            path = (folder / m.group(1)).resolve()
            if not path.is_file():
                raise tech.SetupError(f"{folder}: .include {m.group(1)} does not resolve ({path})")
            out.extend(_expanded(path.read_text(errors="replace").splitlines(), path.parent, depth + 1))
        elif re.match(r"\s*\.lib\s", ln, re.I):
            raise tech.SetupError(f"{folder}: a .lib inside a section is not handled: {ln.strip()}")
        else:
            out.append(ln)
    return out


def section_text(section: str, path: Path | None = None) -> str:
    """`.lib SECTION` ... `.endl SECTION` with the kept statements of the section of the model
    library at path (the kit's combined/sky130.lib.spice by default)."""
    path = path or kit_file()
    if not path.is_file():
        raise tech.SetupError(f"{path} missing: the kit's device models")
    flat = _expanded(_section_lines(path.read_text(errors="replace"), section, path), path.parent)
    kept: list[str] = []
    found: dict[str, int] = {d: 0 for d in DEVICES}
    depth = 0                 # .subckt nesting
    keep_block = False
    i = 0
    while i < len(flat):
        s = flat[i].strip()
        # a statement: this line and its continuation lines (comment lines between them included)
        j = i + 1
        while j < len(flat) and _continues(flat, j):
            j += 1
        stmt = flat[i:j]
        low = s.lower()
        if low.startswith(".subckt"):
            name = s.split()[1] if len(s.split()) > 1 else ""
            if depth == 0:
                keep_block = name in found
                if keep_block:
                    found[name] += 1
            depth += 1
            if keep_block:
                kept.extend(stmt)
        elif low.startswith(".ends"):
            if depth == 0:
                raise tech.SetupError(f"section {section}: .ends without .subckt: {s}")
            depth -= 1
            if keep_block:
                kept.extend(stmt)
            if depth == 0:
                keep_block = False
        elif depth > 0:
            if keep_block:
                kept.extend(stmt)
        elif KEEP_TOP.match(s):
            kept.extend(stmt)
        i = j
    if depth != 0:
        raise tech.SetupError(f"section {section}: a .subckt with no .ends")
    bad = {d: n for d, n in found.items() if n != 1}
    if bad:
        raise tech.SetupError(f"section {section} of {path}: device definitions {bad} (each must be defined once)")
    return "\n".join([f".lib {section}"] + kept + [f".endl {section}"]) + "\n"


def _continues(flat: list[str], j: int) -> bool:
    """Line j belongs to the statement before it: a `+` line, or a comment or blank line
    followed (past more of them) by a `+` line."""
    k = j
    while k < len(flat) and (not flat[k].strip() or flat[k].strip().startswith("*")):
        k += 1
    return k < len(flat) and flat[k].strip().startswith("+")


def text(path: Path | None = None) -> str:
    """The whole cut: a comment head and one section per SECTIONS."""
    path = path or kit_file()
    head = ["* The device models of " + str(path) + ", sections " + ", ".join(SECTIONS) + ", cut down by",
            "* nudgeflops/kitmodels.py: each section's top-level .param, .option and .func statements and the",
            "* .subckt blocks of " + ", ".join(DEVICES) + ", every line the kit's own.",
            "* Written by `make`; not committed. Any other device is not defined here."]
    return "\n".join(head) + "\n" + "".join("\n" + section_text(s, path) for s in SECTIONS)


@functools.lru_cache(maxsize=None)
def path() -> Path:
    """build/models/sky130.lib.spice, written again whenever its text (from the kit, now)
    differs, so no deck reads a cut of another kit."""
    body = text()
    out = OUT_DIR / "sky130.lib.spice"
    if not out.is_file() or out.read_text() != body:
        OUT_DIR.mkdir(parents=True, exist_ok=True)
        fd, tmp = tempfile.mkstemp(dir=OUT_DIR, prefix=".models.")
        with os.fdopen(fd, "w") as f:
            f.write(body)
        os.chmod(tmp, 0o644)
        os.replace(tmp, out)
    return out
