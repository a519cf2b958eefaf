"""A reader of Liberty text of the tests' own (not liberty.py's): a group's text span, its
attributes' numbers and its tables, and a table's value at a point (the entry on an index, else
the bilinear interpolation). tests/test_liberty_entries.py and tests/test_verilog_delays.py use it.
"""
import re


def _close(text: str, brace: int) -> int:
    """Index just past the brace that closes the one at ``brace``."""
    depth = 0
    for i in range(brace, len(text)):
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                return i + 1
    raise LookupError("a group is not closed")


def groups(text: str, span: tuple[int, int], kind: str, name: str | None = None) -> list[tuple[int, int]]:
    """The spans of every group `kind (name) {` (any name if None) inside span."""
    arg = r'[^)]*' if name is None else rf'\s*"?{re.escape(name)}"?\s*'
    out = []
    for m in re.compile(rf'(?<![\w]){kind}\s*\({arg}\)\s*\{{').finditer(text, *span):
        out.append((m.start(), _close(text, m.end() - 1)))
    return out


def locate(text: str, cell: str, where: tuple) -> tuple[int, int]:
    """The span of the group a path names inside the cell: ("pin", P), ("timing", related, type),
    ("internal_power",), ("leakage_power", when)."""
    found = groups(text, (0, len(text)), "cell", cell)
    if len(found) != 1:
        raise LookupError(f"{len(found)} cell groups {cell}")
    span = found[0]
    for step in where:
        if step[0] == "pin":
            cands = groups(text, span, "pin", step[1])
        elif step[0] == "timing":
            cands = [g for g in groups(text, span, "timing")
                     if re.search(rf'related_pin\s*:\s*"{step[1]}"', text[g[0]:g[1]])
                     and re.search(rf'timing_type\s*:\s*"{step[2]}"', text[g[0]:g[1]])]
        elif step[0] == "internal_power":
            cands = groups(text, span, "internal_power")
        elif step[0] == "leakage_power":
            cands = [g for g in groups(text, span, "leakage_power")
                     if re.search(rf'when\s*:\s*"{re.escape(step[1])}"', text[g[0]:g[1]])]
        else:
            raise LookupError(step)
        if len(cands) != 1:
            raise LookupError(f"{cell} {where}: {len(cands)} groups for {step}")
        span = cands[0]
    return span


def _numbers(s: str) -> list[float]:
    return [float(x) for x in re.findall(r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?", s)]


def attr_span(text: str, span: tuple[int, int], attr: str) -> tuple[int, int]:
    """The span of a simple attribute's number, `attr : number;`, directly in span."""
    found = [m for m in re.compile(rf'(?<![\w]){attr}\s*:\s*([-+0-9.eE]+)\s*;').finditer(text, *span)]
    if len(found) != 1:
        raise LookupError(f"{len(found)} attributes {attr}")
    return found[0].span(1)


def table(text: str, span: tuple[int, int], name: str):
    """(index_1, index_2 or None, rows) of the one table `name` in span."""
    found = groups(text, span, name)
    if len(found) != 1:
        raise LookupError(f"{len(found)} tables {name}")
    body = text[found[0][0]:found[0][1]]
    i1 = re.search(r"index_1\s*\(\s*\"([^\"]*)\"", body)
    i2 = re.search(r"index_2\s*\(\s*\"([^\"]*)\"", body)
    vals = re.search(r"values\s*\((.*?)\)\s*;", body, re.S)
    if not i1 or not vals:
        raise LookupError(f"table {name} has no index_1 or values")
    x1 = _numbers(i1.group(1))
    rows = [_numbers(r) for r in re.findall(r'"([^"]*)"', vals.group(1))]
    if i2 is None:
        if len(rows) != 1 or len(rows[0]) != len(x1):
            raise LookupError(f"table {name}: {len(rows)} rows for {len(x1)} indices")
        return x1, None, rows[0]
    x2 = _numbers(i2.group(1))
    if len(rows) != len(x1) or any(len(r) != len(x2) for r in rows):
        raise LookupError(f"table {name}: its values are not {len(x1)}x{len(x2)}")
    return x1, x2, rows


def _lerp(xs: list[float], x: float) -> tuple[int, float]:
    i = max(0, min(len(xs) - 2, sum(1 for v in xs[1:-1] if x > v)))
    return i, (x - xs[i]) / (xs[i + 1] - xs[i])


def at(tab, point: tuple) -> float:
    """A table's value at point: its entry on an index, else the bilinear interpolation."""
    x1, x2, rows = tab
    if x2 is None:
        i, f = _lerp(x1, point[0])
        return rows[i] + f * (rows[i + 1] - rows[i])
    i, f = _lerp(x1, point[0])
    j, g = _lerp(x2, point[1])
    a = rows[i][j] + g * (rows[i][j + 1] - rows[i][j])
    b = rows[i + 1][j] + g * (rows[i + 1][j + 1] - rows[i + 1][j])
    return a + f * (b - a)
