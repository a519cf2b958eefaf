"""Issue 56: a setup or hold is the last D-to-CLK time at which clock-to-Q is pushed out by 10 %
(or Q ends wrong), wherever that time lies. nudge_sc__dffcn_1's falling-D setup has two push-out
regions (its own setup, and 0.3-0.6 ns above it the canary's delayed copy kicking the master);
the characterization stepped 600 ps before it bisected, stepped over the upper region, and the
Liberty held the lower boundary at some points (0.345 ns at tt, CLK 0.01 ns, D 0.5 ns, where D
0.8 ns before the edge gives clock-to-Q x1.33).

Here:
- the search itself (flopchar.last_failure) on made-up clock-to-Q curves: the upper of two
  regions at every offset of the search's grid, in both orders of depth; a region narrower than
  the old 600 ps step; the errors (the top fails, nothing fails);
- the case of the issue (tests/fixtures/c-dffcn-setup, a copy of ../shared/cases/c-dffcn-setup)
  as it states itself, and on today's extraction of the cell: the Liberty must lie at or above
  every D time the case shows pushed out; a copy holding the old 0.345 ns fails;
- an independent scan (tests/test_d_history.py's bench: its own decks, no flopchar or spice.py
  code) every 25 ps above the Liberty's value at the issue's three points, both histories: every
  D time from the table (plus the library's margin) up to 600 ps above it keeps clock-to-Q within
  10 % of relaxed. A copy of the Liberty holding the value the old search gave at one point fails
  there and only there.
"""
import re
import subprocess
from pathlib import Path

import pytest

from indep import PDK_ROOT, read_meas, run_folder, subckt_ports
from nudgeflops import flopchar, flow, liberty
from test_d_history import constraint_copies, constraint_table, margin_ps, with_constraint_tables

CASE = Path(__file__).parent / "fixtures" / "c-dffcn-setup"
CELL = "nudge_sc__dffcn_1"
CASE_POINT = (0.01, 0.5)          # (CLK slew, D slew) ns of the case's deck
CASE_TIMES_NS = {"clkq_t2p5": 2.5, "clkq_t0p8": 0.8, "clkq_t0p345": 0.345}   # D before the edge


# --- the search on made-up curves -------------------------------------------------------------------
RELAXED = 400.0
LIMIT = RELAXED * (1 + flopchar.PUSHOUT)
ACTIVE = RELAXED * (1 + flopchar.ACTIVE_PUSHOUT)


def curve(regions: list[tuple[float, float, float]], tail_ps: float, cliff_ps: float):
    """Clock-to-Q (ps) against x: None (Q wrong) below cliff_ps; each region (lo, hi, peak
    push-out) fails inside lo..hi, with a tail above hi falling linearly from the limit to
    nothing over tail_ps (tail_ps 0: no tail); relaxed elsewhere."""
    def tcq(x: float):
        if x <= cliff_ps:
            return None
        p = 0.0
        for lo, hi, peak in regions:
            if lo <= x <= hi:
                p = max(p, peak)
            elif hi < x < hi + tail_ps:
                p = max(p, flopchar.PUSHOUT * (1 - (x - hi) / tail_ps))
        return RELAXED * (1 + p)
    return tcq


def found(tcq) -> float:
    lo, t_lo, hi, t_hi = flopchar.last_failure(tcq, LIMIT, ACTIVE)
    assert t_lo is None or t_lo > LIMIT, (lo, t_lo)
    assert t_hi is not None and t_hi <= LIMIT, (hi, t_hi)
    assert hi - lo == pytest.approx(flopchar.FINE_STEP_PS)
    return lo


SHIFTS = [5.0 * k for k in range(int(flopchar.COARSE_STEP_PS / 5))]   # every offset of the coarse grid


@pytest.mark.parametrize("width_ps", [40.0, 310.0])
def test_the_upper_region_is_found_at_every_offset(width_ps):
    """The case's shape: Q wrong below -100 ps, a region above; its upper end is found (to the
    fine step) wherever it falls on the coarse grid, for a region as wide as the case's (310 ps)
    and for one of 40 ps, both narrower than the old 600 ps step, with a 300 ps tail (clock-to-Q falls from 10 % to 2 % over 250 ps above the case's region)."""
    for s in SHIFTS:
        top = 1010.0 + s
        got = found(curve([(top - width_ps, top, 0.33)], 300.0, -100.0))
        assert top - flopchar.FINE_STEP_PS < got <= top, (s, got)


@pytest.mark.parametrize("order", ["upper deeper", "lower deeper"])
def test_the_upper_of_two_regions_whatever_their_depths(order):
    """Two regions; the answer is the upper one's end in both orders of depth (never the larger
    push-out's, never the lower)."""
    peaks = (0.15, 0.40) if order == "upper deeper" else (0.40, 0.15)
    for s in SHIFTS[::4]:
        upper = 820.0 + s
        got = found(curve([(400.0, 560.0, peaks[0]), (upper - 120.0, upper, peaks[1])], 300.0, -300.0))
        assert upper - flopchar.FINE_STEP_PS < got <= upper, (order, s, got)


def test_a_failure_at_the_top_or_none_at_all_is_an_error():
    with pytest.raises(flopchar.FlopError, match="fails already"):
        flopchar.last_failure(lambda x: None, LIMIT, ACTIVE)
    with pytest.raises(flopchar.FlopError, match="no failure"):
        flopchar.last_failure(lambda x: RELAXED, LIMIT, ACTIVE)


def test_a_sample_that_cannot_be_taken_stops_the_search():
    """A simulator error inside the search is the search's error, never a pass."""
    def broken(x):
        if x < 1000:
            raise flopchar.FlopError("ngspice gave no clock-to-Q")
        return RELAXED
    with pytest.raises(flopchar.FlopError, match="no clock-to-Q"):
        flopchar.last_failure(broken, LIMIT, ACTIVE)


def test_a_narrow_region_without_a_tail_is_a_listed_miss():
    """The search's stated limit: a region narrower than a coarse step, with no active stretch
    above it, can fall between two coarse points. No bench here has shown one (every region seen
    has a tail of 150 ps or more); it is a row of reports/unmet.md."""
    missed = [s for s in SHIFTS if found(curve([(700.0 + s, 740.0 + s, 0.3)], 0.0, -100.0)) < 700.0 + s]
    assert missed, "the search now finds a region with no tail at every offset: update README and unmet.md"
    unmet = (Path(__file__).parents[1] / "reports" / "unmet.md").read_text()
    assert "narrower than a coarse step" in unmet


# --- the case -------------------------------------------------------------------------------------
def case_run(folder: Path, netlist: Path | None = None, case: Path = CASE) -> dict[str, float]:
    """Copy the case to folder and run it as its README says (sed PDK_ROOT into run.sp, ngspice -b).
    With netlist: the deck's .include names it and the instance lines follow its .subckt port
    order (the case's netlist gives the deck's)."""
    run_folder(folder)
    deck = (case / "deck.sp").read_text()
    (folder / f"{CELL}.c.spice").write_text((case / f"{CELL}.c.spice").read_text())
    if netlist is not None:
        case_ports = subckt_ports(CASE / f"{CELL}.c.spice", CELL)
        ports = subckt_ports(netlist, CELL)
        assert sorted(case_ports) == sorted(ports), (case_ports, ports)
        deck, n = re.subn(r"(?m)^\.include\s+\S+$", f".include {netlist}", deck)
        assert n == 1

        def reorder(m):
            nets = dict(zip(case_ports, m.group(2).split()))
            return f"{m.group(1)} {' '.join(nets[p] for p in ports)} {CELL}"
        deck, n = re.subn(r"(?m)^(x\d+)\s+((?:\S+\s+){%d})%s\s*$" % (len(case_ports), CELL), reorder, deck)
        assert n == 3
    (folder / "deck.sp").write_text(deck)
    p = subprocess.run(f'sed "s|PDK_ROOT|{PDK_ROOT}|" deck.sp > run.sp && ngspice -b run.sp', shell=True,
                       cwd=folder, capture_output=True, text=True, timeout=900)
    assert p.returncode == 0 and "Circuit:" in p.stdout, p.stdout[-2000:] + p.stderr[-2000:]
    got = read_meas(p.stdout, list(CASE_TIMES_NS))
    missing = [n for n in CASE_TIMES_NS if n not in got]
    assert not missing, f"the case deck gave no {missing}:\n{p.stdout[-2000:]}"
    return got


def case_verdict(lib_text: str, m: dict[str, float]) -> list[str]:
    """Every D time of the case whose clock-to-Q is pushed out by more than 10 % over the relaxed
    copy's (D 2.5 ns before the edge) must lie at or below the Liberty's falling-D setup at the
    case's point; the ones that do not, by name."""
    i1, i2, vals = constraint_table(liberty.parse_liberty(lib_text), CELL, "setup_fall")
    table_ns = vals[i1.index(CASE_POINT[0])][i2.index(CASE_POINT[1])]
    relaxed = m["clkq_t2p5"]
    return [f"D {CASE_TIMES_NS[n]:g} ns before the edge: clock-to-Q {m[n] * 1e12:.1f} ps, x{m[n] / relaxed:.3f} "
            f"of relaxed, but the Liberty's setup is {table_ns:g} ns"
            for n in CASE_TIMES_NS if n != "clkq_t2p5"
            and m[n] > (1 + flopchar.PUSHOUT) * relaxed and CASE_TIMES_NS[n] > table_ns]


def with_case_entry(text: str, value_ns: float) -> str:
    """A copy of a Liberty text whose dffcn_1 falling-D setup at the case's point holds value_ns."""
    i1, i2, vals = constraint_table(liberty.parse_liberty(text), CELL, "setup_fall")
    rows = [list(r) for r in vals]
    rows[i1.index(CASE_POINT[0])][i2.index(CASE_POINT[1])] = value_ns
    return with_constraint_tables(text, CELL, "setup_fall", rows)


def test_case_as_stated(tmp_path):
    """The case's own netlist (419ecc2): D 0.8 and 0.345 ns before the edge push clock-to-Q out
    by more than 10 % (447.9 and 373.3 ps against 337.4 ps relaxed, as the case states)."""
    m = case_run(tmp_path)
    assert m["clkq_t0p8"] > 1.25 * m["clkq_t2p5"], m
    assert m["clkq_t0p345"] > (1 + flopchar.PUSHOUT) * m["clkq_t2p5"], m


@pytest.mark.parametrize("garble", ["a measure removed", "the netlist cut", "a measure never crosses"])
def test_a_garbled_case_is_an_error(tmp_path, garble):
    case = tmp_path / "case"
    case.mkdir()
    deck = (CASE / "deck.sp").read_text()
    net = (CASE / f"{CELL}.c.spice").read_text()
    if garble == "a measure removed":
        deck = re.sub(r"(?m)^\.meas tran clkq_t0p8 .*\n", "", deck)
    elif garble == "the netlist cut":
        net = net[:len(net) // 2]
    else:
        deck = deck.replace("targ v(q1) val=0.9", "targ v(q1) val=2.5")
    (case / "deck.sp").write_text(deck)
    (case / f"{CELL}.c.spice").write_text(net)
    with pytest.raises(AssertionError):
        case_run(tmp_path / "run", case=case)


def test_the_liberty_against_the_case(lib_files, tmp_path):
    """The case on its own netlist and on today's extraction: the regenerated Liberty lies at
    or above every pushed-out D time; a copy holding 0.345 ns (the committed value at 419ecc2)
    fails on both, naming D 0.8 ns."""
    text = lib_files["tt"].read_text()
    old = with_case_entry(text, 0.345)
    for name, netlist in (("as stated", None), ("as built", flow.built(CELL)["pex_spice"])):
        m = case_run(tmp_path / name.replace(" ", "_"), netlist)
        assert m["clkq_t0p8"] > (1 + flopchar.PUSHOUT) * m["clkq_t2p5"], (name, m)
        assert case_verdict(text, m) == [], name
        bad = case_verdict(old, m)
        assert any(b.startswith("D 0.8 ns") for b in bad), (name, bad)


# --- an independent scan above the Liberty's values ------------------------------------------------
SCAN_POINTS = {("tt", 0.01, 0.5), ("tt", 1.5, 0.01), ("ss", 1.5, 0.01)}   # the issue's
SCAN_STEP_PS = 25.0
SCAN_SPAN_PS = 600.0      # above the table's value plus margin: the upper regions seen lie 300-1000 ps
                          # above the lower boundary, so 600 ps above the upper one is past both
OLD_VALUES_NS = {("tt", 0.01, 0.5): 0.345, ("tt", 1.5, 0.01): -0.083, ("ss", 1.5, 0.01): -0.218}   # at 419ecc2
DECK_OFFSETS = 8          # D times a deck: a deck of many copies whose D edges all differ steps
                          # slowly (three decks of 140 copies ran over 20 CPU-minutes each, unfinished)


def scan_offsets(from_ns: float, to_ns: float, cs: float, ds: float) -> list[float]:
    """Every SCAN_STEP_PS from a value plus the library's margin, below to_ns (ps)."""
    start = from_ns * 1000 + margin_ps(cs, ds)
    n = int((to_ns * 1000 - start) / SCAN_STEP_PS) + 1
    return [start + SCAN_STEP_PS * k for k in range(max(n, 0))]


def scan_problems(texts: dict[str, str], sims: dict) -> list[str]:
    """Every (point, history, D time) of the scan above a Liberty's value whose clock-to-Q is more
    than 10 % over the relaxed copy of its deck, or Q wrong. sims: (point, history) -> list of
    (relaxed ps, {offset ps: clock-to-Q ps or None})."""
    bad = []
    for ((corner, cs, ds), hist), decks in sorted(sims.items()):
        i1, i2, vals = constraint_table(liberty.parse_liberty(texts[corner]), CELL, "setup_fall")
        table_ps = vals[i1.index(cs)][i2.index(ds)] * 1000
        for relaxed, got in decks:
            for x, v in sorted(got.items()):
                if x < table_ps + margin_ps(cs, ds) - 1e-6:
                    continue
                if v is None or v > (1 + flopchar.PUSHOUT) * relaxed:
                    bad.append(f"{corner} (CLK {cs:g}, D {ds:g}) {hist} history: D {x:.0f} ps before the edge, "
                               f"above the Liberty's {table_ps:.0f} ps, gives clock-to-Q {v} ps against "
                               f"{relaxed:.0f} relaxed")
    return bad


@pytest.fixture(scope="module")
def scans(lib_files, tmp_path_factory):
    """The independent scan at each point: both histories from the regenerated value (plus the
    margin) up SCAN_SPAN_PS; below that, down to the old value, the low history alone (the
    planted faults below need one failing history)."""
    from concurrent.futures import ThreadPoolExecutor
    from nudgeflops import tech
    folder = tmp_path_factory.mktemp("setup_scan")
    texts = {c: lib_files[c].read_text() for c in ("tt", "ss")}
    jobs = []
    for point in sorted(SCAN_POINTS):
        corner, cs, ds = point
        i1, i2, vals = constraint_table(liberty.parse_liberty(texts[corner]), CELL, "setup_fall")
        value = vals[i1.index(cs)][i2.index(ds)]
        offsets = {"low": scan_offsets(OLD_VALUES_NS[point], value + SCAN_SPAN_PS / 1000, cs, ds),
                   "high": scan_offsets(value, value + SCAN_SPAN_PS / 1000, cs, ds)}
        for hist, offs in offsets.items():
            jobs += [(point, hist, offs[k:k + DECK_OFFSETS]) for k in range(0, len(offs), DECK_OFFSETS)]

    def one(job):
        (corner, cs, ds), hist, offs = job
        r = constraint_copies(CELL, corner, cs, ds, {("setup_fall", hist): offs},
                              folder / f"{corner}_{cs:g}_{ds:g}_{hist}_{offs[0]:.0f}")[("setup_fall", hist)]
        return r["relaxed"], {x: r[x] for x in offs}
    with ThreadPoolExecutor(max_workers=tech.cores()) as pool:
        results = list(pool.map(one, jobs))
    sims: dict = {}
    for (point, hist, _offs), res in zip(jobs, results):
        sims.setdefault((point, hist), []).append(res)
    return texts, sims


def test_every_d_time_above_the_liberty_keeps_clock_to_q(scans):
    texts, sims = scans
    assert scan_problems(texts, sims) == []


@pytest.mark.parametrize("point", sorted(SCAN_POINTS))
def test_the_old_value_at_one_point_fails_there_alone(scans, point):
    """A copy of the Liberty whose entry at one point holds the value the 600 ps search gave
    (the others regenerated): the scan names that point, and no other."""
    texts, sims = scans
    corner, cs, ds = point
    text = texts[corner]
    i1, i2, vals = constraint_table(liberty.parse_liberty(text), CELL, "setup_fall")
    rows = [list(r) for r in vals]
    rows[i1.index(cs)][i2.index(ds)] = OLD_VALUES_NS[point]
    damaged = dict(texts, **{corner: with_constraint_tables(text, CELL, "setup_fall", rows)})
    bad = scan_problems(damaged, sims)
    assert bad, point
    assert all(b.startswith(f"{corner} (CLK {cs:g}, D {ds:g})") for b in bad), bad
