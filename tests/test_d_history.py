"""Issue 44: a flop's clock-to-Q, setup and hold depend on when D changed before the edge; the
Liberty must hold the worse of the two histories a D may have (nudgeflops/flopchar.py HISTORIES):
D changed while CLK was low, or while CLK was high after the edge before (for dffsl_1 and dfftd_1 a
flagged late arrival).

The benches here are written from the library's stated conventions alone (Liberty header: delays
50 %-50 %, transitions 20 %-80 %, a linear rail-to-rail input ramp lasting slew/0.6; constraints
by the 10 % push-out of clock-to-Q): their own decks, clocks, D waveforms and ngspice .meas lines,
no deck or measuring code of flopchar.py or spice.py (spice.CORNERS gives each corner's model
section, supply and temperature; flopchar's table indices and liberty.off_grid give the points;
liberty's reader gives the tables). The case of the issue (tests/fixtures/c-dffsl-late-clkq, a copy
of ../shared/cases/c-dffsl-late-clkq) is run as the case states it.
"""
import re
import subprocess
from pathlib import Path

import pytest

from indep import PDK_ROOT, header, instance, pwl, read_meas, run_folder, run_ngspice, subckt_ports
from nudgeflops import flopchar, flow, liberty, spec, spice

FLOPS = ["nudge_sc__dff_1", "nudge_sc__dffsl_1", "nudge_sc__dfftd_1", "nudge_sc__dffcn_1"]
CASE = Path(__file__).parent / "fixtures" / "c-dffsl-late-clkq"
RESIM_TOL = 0.10    # README, Liberty, Checks: an arc re-simulated off the grid lies within 10 % of the tables


# --- clock-to-Q in both histories (the bench's common parts: tests/indep.py) ----------------------
PERIOD_NS = 12.0            # long phases: Q settles at every load of the checks below, at ss too
Q_STEP_PS = 10              # ngspice's step cap in the clock-to-Q decks
HIGH_FRACTIONS = (0.3, 0.7)  # where in the high phase a high-history D changes


def clk_to_q_histories(cell: str, corner: str, slew_ns: float, load_pf: float, folder: Path) -> dict:
    """Clock-to-Q (50 %-50 %) and Q's 20 %-80 % transition, rise and fall, with D changed while
    CLK was low ('low') and at two moments of the high phase after the edge before ('high_*').
    Edges (50 %) at 1 + k*PERIOD_NS: e0, e1 take 0, e2 takes 1 (Q rises), e3 takes 0 (Q falls)."""
    vdd = spice.CORNERS[corner].vdd
    nl = flow.built(cell)["pex_spice"]
    ports = subckt_ports(nl, cell)
    r = slew_ns / 0.6
    P = PERIOD_NS
    e = [1.0 + k * P for k in range(4)]
    deck = [header(corner, nl, f"{cell} clock-to-Q in both D histories, {corner}, CLK {slew_ns} ns, {load_pf} pF"),
            f"vclk clk 0 pulse(0 {vdd:g} {1.0 - r / 2:.6g}n {r:.6g}n {r:.6g}n {P / 2 - r:.6g}n {P:g}n)\n"]
    copies = {"low": 0.75}
    copies.update({f"high_{f:g}": f / 2 for f in HIGH_FRACTIONS})  # fraction of the period after the edge
    dr = 0.1 / 0.6   # D's own ramp (a CLK->Q table does not depend on it)
    names = list(copies)
    for i, name in enumerate(names):
        up, down = e[1] + copies[name] * P, e[2] + copies[name] * P
        deck.append(f"vd{i} d{i} 0 {pwl([(up, 1), (down, 0)], 0, dr, vdd)}\n")
        deck.append(instance(str(i), ports, cell, f"d{i}", "clk", load_pf))
    stop = e[3] + P / 2
    deck.append(f".tran 1p {stop:g}n 0 {Q_STEP_PS:g}p\n")
    for i in range(len(names)):
        for edge, t in (("rise", e[2]), ("fall", e[3])):
            lo, hi = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
            td = t - r
            deck += [f".meas tran d_{edge}_{i} trig v(clk) val={vdd / 2:g} rise=1 td={td:.6g}n "
                     f"targ v(q{i}) val={vdd / 2:g} {edge}=1 td={td:.6g}n\n",
                     f".meas tran t_{edge}_{i} trig v(q{i}) val={lo * vdd:g} {edge}=1 td={td:.6g}n "
                     f"targ v(q{i}) val={hi * vdd:g} {edge}=1 td={td:.6g}n\n",
                     f".meas tran v_{edge}_{i} find v(q{i}) at={t + P / 2 - 0.5:.6g}n\n"]
    deck.append(".end\n")
    m = run_ngspice("".join(deck), folder, f"{cell}_{corner}_{slew_ns:g}_{load_pf:g}")
    out = {}
    for i, name in enumerate(names):
        assert m[f"v_rise_{i}"] > 0.8 * vdd and m[f"v_fall_{i}"] < 0.2 * vdd, (cell, corner, name, "Q levels")
        out[name] = {"cell_rise": m[f"d_rise_{i}"] * 1e9, "cell_fall": m[f"d_fall_{i}"] * 1e9,
                     "rise_transition": m[f"t_rise_{i}"] * 1e9, "fall_transition": m[f"t_fall_{i}"] * 1e9}
    return out


# --- setup and hold in both histories -------------------------------------------------------------
# kind: (the D edge under test, D's value before it = the value edge 1 takes)
CONSTRAINT_STEP_PS = 50   # ngspice step cap of the constraint decks (edges: error control, trtol=1)
CONSTRAINT_KINDS = {"setup_rise": ("rise", 0), "setup_fall": ("fall", 1),
                    "hold_rise": ("rise", 1), "hold_fall": ("fall", 0)}


def constraint_table(lib, cell: str, kind: str):
    """(index_1 CLK slews, index_2 D slews, values) of one constraint table, read from the parsed
    Liberty: setup_rising / hold_rising, rise_constraint for D rising, fall_constraint for D falling."""
    check, edge = kind.split("_")
    for tg in lib.find("cell", cell)[0].find("pin", "D")[0].find("timing"):
        if tg.attrs.get("timing_type") == f"{check}_rising":
            g = tg.find(f"{edge}_constraint")[0]
            nums = lambda v: [float(x) for x in ",".join(v).replace('"', "").split(",")]  # noqa: E731
            i1, i2 = nums(g.attrs["index_1"]), nums(g.attrs["index_2"])
            vals = nums(g.attrs["values"])
            return i1, i2, [vals[k * len(i2):(k + 1) * len(i2)] for k in range(len(i1))]
    raise AssertionError(f"{cell}: no {check}_rising table")


def constraint_copies(cell: str, corner: str, clk_slew_ns: float, d_slew_ns: float,
                      offsets: dict[tuple[str, str], list[float]], folder: Path) -> dict:
    """For each (kind, history) the clock-to-Q of edge 2 with the tested D edge at each offset (ps:
    before edge 2 for setup, after it for hold), and its relaxed value (no tested edge near edge 2).
    Edge 1 (50 % at 1 ns + its ramp) takes v0. History 'low': D keeps v0 through edge 1's high
    phase. History 'high': D takes 1-v0 2 ns after edge 1 (CLK high; a 0.1 ns edge), and a setup
    copy's D goes back to v0 while CLK is low (6 ns after edge 1) before its tested edge. CLK
    falls 4 ns after edge 1; edge 2 is 14 ns after edge 1. Returns {(kind, hist): {"relaxed": ps,
    offset: ps or None (Q wrong)}}."""
    vdd = spice.CORNERS[corner].vdd
    nl = flow.built(cell)["pex_spice"]
    ports = subckt_ports(nl, cell)
    rc, rd, rf = clk_slew_ns / 0.6, d_slew_ns / 0.6, 0.1 / 0.6
    e1 = 1.0 + rc
    fall, e2 = e1 + 4.0, e1 + 14.0
    stop = e2 + rc + 4.0
    deck = [header(corner, nl, f"{cell} setup and hold in both D histories, {corner}, CLK {clk_slew_ns} ns, "
                               f"D {d_slew_ns} ns"),
            f"vclk clk 0 {pwl([(e1, 1), (fall, 0), (e2, 1)], 0, rc, vdd)}\n"]
    index = []
    for (kind, hist), xs in offsets.items():
        edge, v0 = CONSTRAINT_KINDS[kind]
        for x in [None] + list(xs):
            changes = []          # (time ns, new value, ramp ns)
            if hist == "high":
                changes.append((e1 + 2.0, 1 - v0, rf))
            if kind.startswith("setup"):
                if x is not None:
                    if hist == "high":
                        changes.append((e1 + 6.0, v0, rf))
                    changes.append((e2 - x / 1000, 1 - v0, rd))
                elif hist == "low":
                    changes.append((e2 - 4.0, 1 - v0, rd))
            else:
                if hist == "low":
                    changes.append((e2 - 4.0, 1 - v0, rd))
                if x is not None:
                    changes.append((e2 + x / 1000, v0, rd))
            i = len(index)
            index.append((kind, hist, x))
            deck.append(f"vd{i} d{i} 0 {pwl(changes, v0, None, vdd)}\n")
            deck.append(instance(str(i), ports, cell, f"d{i}", "clk", 0.005))
    deck.append(f".tran 1p {stop:.6g}n 0 {CONSTRAINT_STEP_PS:g}p\n")
    for i, (kind, _h, _x) in enumerate(index):
        q_edge = "rise" if CONSTRAINT_KINDS[kind][1] == 0 else "fall"   # Q goes to 1-v0 at edge 2
        deck += [f".meas tran c_{i} trig v(clk) val={vdd / 2:g} rise=1 td={e2 - rc:.6g}n "
                 f"targ v(q{i}) val={vdd / 2:g} {q_edge}=1 td={e2 - rc:.6g}n\n",
                 f".meas tran e_{i} find v(q{i}) at={stop - 0.01:.6g}n\n"]
    deck.append(".end\n")
    m = run_ngspice("".join(deck), folder, f"{cell}_{corner}_{clk_slew_ns:g}_{d_slew_ns:g}", required=r"e_\d+")
    out: dict = {}
    for i, (kind, hist, x) in enumerate(index):
        right = f"e_{i}" in m and (m[f"e_{i}"] > vdd / 2) == (CONSTRAINT_KINDS[kind][1] == 0)
        value = m[f"c_{i}"] * 1e12 if right and f"c_{i}" in m else None
        out.setdefault((kind, hist), {})["relaxed" if x is None else x] = value
        if x is None and value is None:
            raise AssertionError(f"{cell} {corner} {kind} {hist}: the relaxed copy did not capture")
    return out



# --- the case, as it states itself --------------------------------------------------------------
def case_deck_run(folder: Path, netlist: Path | None = None, case: Path = CASE) -> dict[str, float]:
    """Copy the case to folder and run it as its README says (sed PDK_ROOT into run.sp, ngspice -b).
    With netlist: the deck's .include names it and the two instance lines follow its .subckt port
    order (the case's netlist gives the deck's order)."""
    run_folder(folder)
    deck = (case / "deck.sp").read_text()
    (folder / "nudge_sc__dffsl_1.c.spice").write_text((case / "nudge_sc__dffsl_1.c.spice").read_text())
    if netlist is not None:
        case_ports = subckt_ports(CASE / "nudge_sc__dffsl_1.c.spice", "nudge_sc__dffsl_1")
        ports = subckt_ports(netlist, "nudge_sc__dffsl_1")
        assert sorted(case_ports) == sorted(ports), (case_ports, ports)
        deck, n = re.subn(r"(?m)^\.include\s+\S+$", f".include {netlist}", deck)
        assert n == 1

        def reorder(m):
            nets = dict(zip(case_ports, m.group(2).split()))
            return f"{m.group(1)} {' '.join(nets[p] for p in ports)} nudge_sc__dffsl_1"
        deck, n = re.subn(r"(?m)^(x[xl])\s+((?:\S+\s+){%d})nudge_sc__dffsl_1\s*$" % len(case_ports), reorder, deck)
        assert n == 2
    (folder / "deck.sp").write_text(deck)
    p = subprocess.run(f'sed "s|PDK_ROOT|{PDK_ROOT}|" deck.sp > run.sp && ngspice -b run.sp', shell=True,
                       cwd=folder, capture_output=True, text=True, timeout=600)
    assert p.returncode == 0 and "Circuit:" in p.stdout, p.stdout[-2000:] + p.stderr[-2000:]
    names = ["err_l_before_edge", "err_x_before_edge", "clkq_fall_early", "clkq_fall_late"]
    got = read_meas(p.stdout, names)
    missing = [n for n in names if n not in got]
    assert not missing, f"the case deck gave no {missing}:\n{p.stdout[-2000:]}"
    return got


@pytest.mark.parametrize("garble", ["a measure removed", "the netlist cut", "a measure never crosses"])
def test_a_garbled_case_is_an_error(tmp_path, garble):
    """The case's deck or netlist garbled: the run gives no figure, and that is an error."""
    case = tmp_path / "case"
    case.mkdir()
    deck = (CASE / "deck.sp").read_text()
    net = (CASE / "nudge_sc__dffsl_1.c.spice").read_text()
    if garble == "a measure removed":
        deck = re.sub(r"(?m)^\.meas tran clkq_fall_late .*\n", "", deck)
    elif garble == "the netlist cut":
        net = net[:len(net) // 2]
    else:
        deck = deck.replace("targ v(ql) val=0.9", "targ v(ql) val=2.5")
    (case / "deck.sp").write_text(deck)
    (case / "nudge_sc__dffsl_1.c.spice").write_text(net)
    with pytest.raises(AssertionError):
        case_deck_run(tmp_path / "run", case=case)


def test_a_measure_that_finds_nothing_is_an_error(tmp_path):
    """The independent bench's reader: a .meas with no value is an error, never a zero."""
    deck = ("* a measure that cannot be taken\nv1 a 0 pulse(0 1 1n 0.1n 0.1n 1n 4n)\nr1 a 0 1k\n"
            ".tran 10p 5n\n.meas tran ok find v(a) at=1.5n\n.meas tran never trig v(a) val=0.5 rise=1 "
            "targ v(a) val=2 rise=1\n.end\n")
    with pytest.raises(AssertionError, match="never"):
        run_ngspice(deck, tmp_path, "never")
    assert run_ngspice(deck.replace(".meas tran never", "* .meas tran never"), tmp_path, "fine") == \
        {"ok": pytest.approx(1.0, abs=1e-6)}


def test_case_as_stated(tmp_path):
    """The case's own netlist (097ec05): a flagged late D leaves the next edge's clock-to-Q slower."""
    m = case_deck_run(tmp_path)
    assert m["err_l_before_edge"] > 0.8 * 1.8 and m["err_x_before_edge"] < 0.2 * 1.8, m
    assert m["clkq_fall_late"] > 1.15 * m["clkq_fall_early"], m     # 543 against 443 ps at 097ec05


def lib_value(lib_path: Path, cell: str, quantity: str, slew_ns: float, load_pf: float) -> float:
    lib = liberty.parse_liberty(Path(lib_path).read_text())
    return liberty.interpolate(liberty.read_table(lib, cell, "Q", "CLK", quantity), slew_ns, load_pf)


def test_case_on_the_cell_as_built(lib_files, tmp_path):
    """The case's deck on today's extraction of the cell: the Liberty's cell_fall at its point (CLK
    0.1 ns, Q 5 fF, tt) lies within the library's 10 % of the late copy's clock-to-Q, the larger."""
    nl = flow.built("nudge_sc__dffsl_1")["pex_spice"]
    m = case_deck_run(tmp_path, nl)
    assert m["err_l_before_edge"] > 0.8 * 1.8 and m["err_x_before_edge"] < 0.2 * 1.8, m
    late_ns, early_ns = m["clkq_fall_late"] * 1e9, m["clkq_fall_early"] * 1e9
    assert late_ns > early_ns, m
    table_ns = lib_value(lib_files["tt"], "nudge_sc__dffsl_1", "cell_fall", 0.1, 0.005)
    assert abs(table_ns / late_ns - 1) <= RESIM_TOL, (table_ns, late_ns, early_ns)


# --- clock-to-Q: the Liberty against the independent bench, in both histories ---------------------
DELAY_TOL_ON_GRID = 0.05   # on a table point (no interpolation): this bench and flopchar agreed within
                           # 2 % on the delays at tt (0.12 ns, 8.9 fF), the histories differ by 9-20 % (dffsl_1)
TRANSITION_TOL = 0.10      # transitions: the benches' step limits differ (flopchar caps at 100 ps)


def points(cell: str) -> dict[str, tuple[float, float]]:
    slews, loads = flopchar.CLK_SLEWS_NS, flopchar.loads_pf()
    return {"grid": (slews[2], loads[2]), "off": liberty.off_grid(cell)}


def q_mismatches(lib_path: Path, cell: str, corner: str, sims: dict) -> list[str]:
    """Every Q table entry at the checked points that is not within its tolerance of the larger
    of the histories simulated there."""
    bad = []
    for where, (slew, load) in points(cell).items():
        sim = sims[where]
        for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            want = max(v[q] for v in sim.values())
            got = lib_value(lib_path, cell, q, slew, load)
            tol = TRANSITION_TOL if "transition" in q else (DELAY_TOL_ON_GRID if where == "grid" else RESIM_TOL)
            if abs(got / want - 1) > tol:
                bad.append(f"{cell} {corner} {q} at {where} ({slew:g} ns, {load:g} pF): table {got:.4f} ns, "
                           f"the worse history {want:.4f} ns ({', '.join(f'{h} {v[q]:.4f}' for h, v in sim.items())})")
    return bad


@pytest.fixture(scope="module")
def q_sims(tmp_path_factory):
    """The independent bench at every flop's checked points, both corners, side by side."""
    from concurrent.futures import ThreadPoolExecutor
    from nudgeflops import tech
    folder = tmp_path_factory.mktemp("q_hist")
    jobs = {(c, k, w): (c, k, *pt) for c in FLOPS for k in ("tt", "ss") for w, pt in points(c).items()}
    with ThreadPoolExecutor(max_workers=tech.cores()) as pool:
        futs = {key: pool.submit(clk_to_q_histories, *args, folder / f"{key[0]}_{key[1]}_{key[2]}")
                for key, args in jobs.items()}
        out = {}
        for (c, k, w), f in futs.items():
            out.setdefault((c, k), {})[w] = f.result()
    return out


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", FLOPS)
def test_clk_to_q_holds_the_worse_history(lib_files, q_sims, cell, corner):
    assert q_mismatches(lib_files[corner], cell, corner, q_sims[(cell, corner)]) == []


def with_values(text: str, start: int, end: int, group: str, rows: list[list[float]]) -> str:
    """A copy of a Liberty text whose first table group named ``group`` between start and end
    holds other values (the tables the tests below plant: a copy, never the library's files)."""
    vals = ", \\\n".join('"' + ", ".join(f"{v:.10f}" for v in row) + '"' for row in rows)
    seg, n = re.subn(rf'({group} \("\w+"\) \{{.*?values\()(.*?)(\);)', lambda m: m.group(1) + vals + m.group(3),
                     text[start:end], count=1, flags=re.S)
    assert n == 1, group
    return text[:start] + seg + text[end:]


def with_q_tables(text: str, cell: str, tables: dict[str, list[list[float]]]) -> str:
    """A copy of a Liberty text whose Q (CLK->Q) tables of one cell hold other values."""
    q = text.index('pin ("Q")', text.index(f'cell ("{cell}")'))
    for name, rows in tables.items():
        end = text.find('cell ("', q)
        text = with_values(text, q, len(text) if end < 0 else end, name, rows)
    return text


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_a_table_of_one_history_fails(lib_files, q_sims, tmp_path, corner):
    """A Liberty whose dffsl_1 CLK->Q tables hold the low history alone (what the library wrote
    before issue 44) fails the check on each delay: the high history is slower, rise and fall."""
    cell = "nudge_sc__dffsl_1"
    nl = flow.built(cell)["pex_spice"]
    low = flopchar.timing(spec.load(cell), nl, spice.CORNERS[corner])["q_history"]["low"]   # cached
    damaged = tmp_path / "low_only.lib"
    damaged.write_text(with_q_tables(lib_files[corner].read_text(), cell, low))
    bad = q_mismatches(damaged, cell, corner, q_sims[(cell, corner)])
    for q in ("cell_rise", "cell_fall"):
        assert any(f" {q} at grid" in b for b in bad), (q, bad)


def test_worst_takes_the_larger_in_both_orders():
    for a, b in ((0.3, 0.5), (-0.2, 0.1), (0.0, -0.05)):
        assert flopchar.worst([a, b]) == flopchar.worst([b, a]) == max(a, b)
    with pytest.raises(flopchar.FlopError):
        flopchar.worst([])


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", FLOPS)
def test_liberty_tables_are_the_worse_history(lib_files, cell, corner):
    """Each CLK->Q, setup and hold entry the regenerated Liberty holds is the larger of the two
    histories the characterization measured (its cached results), entry by entry."""
    c, nl, k = spec.load(cell), flow.built(cell)["pex_spice"], spice.CORNERS[corner]
    tim, con = flopchar.timing(c, nl, k), flopchar.constraints(c, nl, k)       # cached
    lib = liberty.parse_liberty(lib_files[corner].read_text())
    for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        vals = liberty.read_table(lib, cell, "Q", "CLK", q)[2]
        for si, row in enumerate(vals):
            for j, v in enumerate(row):
                want = max(tim["q_history"][h][q][si][j] for h in flopchar.HISTORIES)
                assert v == pytest.approx(want, rel=1e-6, abs=1e-9), (q, si, j)
    for kind in CONSTRAINT_KINDS:
        vals = constraint_table(lib, cell, kind)[2]
        for ci, row in enumerate(vals):
            for di, v in enumerate(row):
                want = max(con["by_history"][h][kind][ci][di] for h in flopchar.HISTORIES)
                assert v == pytest.approx(want, rel=1e-6, abs=1e-9), (kind, ci, di)


# --- setup and hold: the tables against the definition, both histories, tt and ss ------------------
# corner -> (CLK slew, D slew) ns -> the kinds checked there (issue 44's points at tt; issue 45 added ss)
CONSTRAINT_POINTS = {"tt": {(0.5, 0.5): tuple(CONSTRAINT_KINDS), (1.5, 1.5): ("hold_rise", "hold_fall")},
                     "ss": {(0.5, 0.5): tuple(CONSTRAINT_KINDS)}}
BEYOND_PS = 400.0    # a second passing copy this far past the first: a push-out further out is seen


def margin_ps(clk_slew_ns: float, d_slew_ns: float) -> float:
    """How far either side of a table value the two benches' boundaries may lie apart: 4 % of the
    two ramps (at least 20 ps). Near its boundary the push-out flattens as the ramps grow: dffsl_1
    hold, rising D, tt, low history: +11 % at 300 ps and +9 % at 350 ps with 0.5 ns slews, +10 %
    from 600 to 660 ps with 1.5 ns slews (this bench)."""
    return max(20.0, 0.04 * (clk_slew_ns + d_slew_ns) / 0.6 * 1000)


def constraint_offsets(lib_path: Path, cell: str, corner: str = "tt") -> dict:
    """point -> {(kind, history): [table - margin, table + margin, table + margin + BEYOND_PS]} (ps)."""
    lib = liberty.parse_liberty(Path(lib_path).read_text())
    out = {}
    for (cs, ds), kinds in CONSTRAINT_POINTS[corner].items():
        m = margin_ps(cs, ds)
        for kind in kinds:
            i1, i2, vals = constraint_table(lib, cell, kind)
            table_ps = vals[i1.index(cs)][i2.index(ds)] * 1000
            for hist in ("low", "high"):
                out.setdefault((cs, ds), {})[(kind, hist)] = [table_ps - m, table_ps + m, table_ps + m + BEYOND_PS]
    return out


def run_constraint_points(jobs: dict, folder: Path, corner: str = "tt") -> dict:
    """jobs: key -> (cell, point, offsets); a deck for each (kind, history) of each job at the
    corner, side by side over the cores, gathered by job. (One deck a job held 32 copies, each D
    edge at a time of its own, and ngspice stepped all of them through every edge. Timed for
    issue 57 on dffsl_1, tt, (0.5, 0.5): 20.0 s of wall time for the 32-copy deck on one core,
    5.1 s for its eight (kind, history) decks on two.)"""
    from concurrent.futures import ThreadPoolExecutor
    from nudgeflops import tech
    with ThreadPoolExecutor(max_workers=tech.cores()) as pool:
        futs = {(key, kh): pool.submit(constraint_copies, cell, corner, cs, ds, {kh: xs},
                                       folder / "_".join(map(str, (corner, *key, *kh))))
                for key, (cell, (cs, ds), offs) in jobs.items() for kh, xs in offs.items()}
        out: dict = {key: {} for key in jobs}
        for (key, kh), f in futs.items():
            out[key].update(f.result())
        return out


def constraint_problems(offsets: dict, sims: dict, cell: str) -> list[str]:
    """Past the table value (by the margin, and BEYOND_PS further) every copy, in both histories,
    takes the new D with clock-to-Q within 10 % of its history's relaxed copy; short of it (by the
    margin) a copy of one history or the other does not."""
    bad = []
    for point, per in offsets.items():
        got = sims[point]
        for kind in sorted({k for k, _h in per}):
            fails_short = False
            for hist in ("low", "high"):
                short, past, beyond = per[(kind, hist)]
                r = got[(kind, hist)]
                ok = lambda x: r[x] is not None and r[x] <= 1.10 * r["relaxed"]  # noqa: E731
                for x in (past, beyond):
                    if not ok(x):
                        bad.append(f"{cell} {kind} at {point}, {hist} history: D {x:.0f} ps from the edge "
                                   f"(past the table) gives clock-to-Q {r[x]} ps against {r['relaxed']:.0f} relaxed")
                fails_short |= not ok(short)
            if not fails_short:
                bad.append(f"{cell} {kind} at {point}: every history passes {short:.0f} ps, short of the table "
                           f"by the margin (the table is too large)")
    return bad


@pytest.fixture(scope="module")
def constraint_runs(lib_files, tmp_path_factory):
    """corner -> (offsets, sims) of every flop at that corner's points."""
    folder = tmp_path_factory.mktemp("constraints")
    out = {}
    for corner in CONSTRAINT_POINTS:
        offsets = {cell: constraint_offsets(lib_files[corner], cell, corner) for cell in FLOPS}
        jobs = {(cell, *pt): (cell, pt, offs) for cell in FLOPS for pt, offs in offsets[cell].items()}
        sims = run_constraint_points(jobs, folder, corner)
        out[corner] = offsets, {cell: {pt: sims[(cell, *pt)] for pt in offsets[cell]} for cell in FLOPS}
    return out


@pytest.mark.parametrize("corner", list(CONSTRAINT_POINTS))
@pytest.mark.parametrize("cell", FLOPS)
def test_setup_and_hold_follow_their_definition(constraint_runs, cell, corner):
    offsets, sims = constraint_runs[corner]
    assert constraint_problems(offsets[cell], sims[cell], cell) == []


def with_constraint_tables(text: str, cell: str, kind: str, table: list[list[float]]) -> str:
    """A copy of a Liberty text with one constraint table of a cell replaced."""
    check, edge = kind.split("_")
    d = text.index('pin ("D")', text.index(f'cell ("{cell}")'))
    t = text.index(f'timing_type : "{check}_rising"', d)
    return with_values(text, text.rindex("timing () {", d, t), t, f"{edge}_constraint", table)


def test_a_hold_table_of_one_history_fails(lib_files, tmp_path):
    """dffsl_1's hold tables from the high history alone (the smaller there: a D that returns after
    the edge speeds a Q that was already slowed) fail the check at both points."""
    cell = "nudge_sc__dffsl_1"
    con = flopchar.constraints(spec.load(cell), flow.built(cell)["pex_spice"], spice.CORNERS["tt"])   # cached
    text = lib_files["tt"].read_text()
    for kind in ("hold_rise", "hold_fall"):
        text = with_constraint_tables(text, cell, kind, con["by_history"]["high"][kind])
    damaged = tmp_path / "high_only.lib"
    damaged.write_text(text)
    offsets = {pt: {k: v for k, v in per.items() if k[0] == "hold_rise"}
               for pt, per in constraint_offsets(damaged, cell).items()}
    sims = run_constraint_points({(cell, *pt): (cell, pt, offs) for pt, offs in offsets.items()}, tmp_path)
    bad = constraint_problems(offsets, {pt: sims[(cell, *pt)] for pt in offsets}, cell)
    for pt in CONSTRAINT_POINTS["tt"]:
        assert any(f"hold_rise at {pt}, low history" in b for b in bad), (pt, bad)
