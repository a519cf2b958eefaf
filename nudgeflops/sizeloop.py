"""The sizing loop, part 2: a seeded search over a flop's widths, each candidate judged by
evaluate() (nudgeflops/sizing.py) against the bounds of the cell's spec.yaml (``sizing:``).

    python -m nudgeflops size CELL [--trials N] [--seed S] [--out DIR] [--no-cache]

The search is Optuna's TPE sampler (a kept library, seeded; README, "The sizing loop, part 2").
Each trial is one evaluate() of a candidate; trial 0 is the starting sizing
(cells/<cell>/sizing_start.yaml), the reference of the objective and the fallback if nothing
beats it. What a trial is judged on (``judge``):

- objective (minimised): CLK pin capacitance, the mean of rise and fall, over the start's, plus
  ``energy_weight`` times the energy per clock with D idle over the start's;
- bounds (a candidate above any is infeasible): the worse of clock-to-Q rise and fall at most
  ``clk_to_q_bound_ps``; the setup check at ``setup_bound_ps`` passing for rising and for
  falling D; the area at most ``area_bound_um2``; for a flagging flop, the flag test at tt
  and at ss (the window, guard and capture point its spec.yaml states for each) passing.

A trial whose tools fail (status "error": extraction or simulation did not finish) or whose
layout the rules reject is written to the history with its reason and told to the sampler as
failed; the loop goes on. The budget is a number of trials.

Determinism: the sampler proposes BATCH trials at a time, they are evaluated side by side (a
pool as large as the cores the process may use, each candidate in its own run folder), and the
results are told to the sampler in trial order, so the cores and the order in which workers
finish change nothing: the same seed and trial count give the same sizing. Every finished
evaluation is kept by evaluate()'s cache (by the candidate's layout) the moment it ends, so an
interrupted run (Ctrl-C) loses no finished trial, and the same command again replays the
sampler and reads them back.

Outputs: the chosen sizing as ``sizing.yaml`` (default: cells/<cell>/sizing.yaml, the sizing
`make` builds), the history of every trial as ``<cell>.csv`` and a plot as ``<cell>.png``
(default: reports/sizing/).
"""
from __future__ import annotations

import csv
import io
import math
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import files, flow, sizing, spec, tech

BATCH = 8      # trials proposed at once and evaluated side by side; fixed, so the cores never change a result
STARTUP = 8    # TPE's seeded random trials before it models the history: the first batch (the start + 7)
REPORTS = spec.ROOT / "reports" / "sizing"
FIGURES = ("clk_cap_rise_ff", "clk_cap_fall_ff", "clk_to_q_rise_ps", "clk_to_q_fall_ps", "energy_idle_fj",
           "energy_toggle_fj", "area_um2")


class LoopError(RuntimeError):
    """The loop cannot go on or cannot choose (the start does not evaluate, a judged figure is
    missing, no trial meets the bounds): one line, never a sizing written."""


# --- what a trial is judged on -------------------------------------------------------------------------
def limits(name: str) -> dict:
    """The bounds and the objective's weight from the cell's spec.yaml ``sizing:``, and whether the
    flag test is one of the bounds (a flagging flop) and at which corners."""
    cell = sizing._cell(name)   # a cell without sizing files or without a sizing section: one error
    s = cell.spec["sizing"]
    corners = sorted(cell.spec["flag"]["corners"]) if "flag" in cell.spec else []
    return {**{k: float(v) for k, v in s.items()}, "flagging": bool(corners), "flag_corners": corners}


def _figure(res: dict, key: str) -> float:
    try:
        value = res["figures"][key]
    except (KeyError, TypeError):
        raise LoopError(f"trial {res.get('key', '?')}: no {key} in its figures") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LoopError(f"trial {res.get('key', '?')}: {key} is {value!r}, not a number")
    return float(value)


def cap_ff(res: dict) -> float:
    """CLK pin capacitance, the mean of rise and fall (fF)."""
    return (_figure(res, "clk_cap_rise_ff") + _figure(res, "clk_cap_fall_ff")) / 2


def worst_clk_to_q_ps(res: dict) -> float:
    """The larger of clock-to-Q rise and fall: what the bound holds."""
    return max(_figure(res, "clk_to_q_rise_ps"), _figure(res, "clk_to_q_fall_ps"))


def judge(res: dict, lim: dict, ref: dict) -> dict:
    """One evaluation against the bounds: {"feasible", "objective", "violations": {term: excess},
    "reason"}. ``ref``: the start's evaluation (the objective's reference). An evaluation that is
    not "ok" is infeasible with its status, stage and reason; a judged figure that is missing or
    not a number raises LoopError (never a pass)."""
    if res.get("status") != "ok":
        return {"feasible": False, "objective": None, "violations": {},
                "reason": f"{res.get('status')} at {res.get('stage')}: {res.get('reason', '')}"}
    setup = (res.get("figures") or {}).get("setup") or {}
    if set(setup) != {"rise", "fall"} or not all(isinstance(setup[d].get("pass"), bool) for d in setup):
        raise LoopError(f"trial {res.get('key', '?')}: no setup verdict for rising and falling D")
    excess = {"clk_to_q": worst_clk_to_q_ps(res) - lim["clk_to_q_bound_ps"],
              "setup_rise": 0.0 if setup["rise"]["pass"] else 1.0,
              "setup_fall": 0.0 if setup["fall"]["pass"] else 1.0,
              "area": _figure(res, "area_um2") - lim["area_bound_um2"]}
    if lim["flagging"]:
        flag = res.get("flag")
        if not isinstance(flag, dict) or not isinstance(flag.get("pass"), bool):
            raise LoopError(f"trial {res.get('key', '?')}: a flagging flop's evaluation without its flag test")
        if sorted(flag.get("corners") or {}) != lim["flag_corners"]:
            raise LoopError(f"trial {res.get('key', '?')}: its flag test covers {sorted(flag.get('corners') or {})}, "
                            f"the spec states {lim['flag_corners']}")
        excess["flag"] = 0.0 if flag["pass"] else float(max(1, flag.get("n_wrong", 1)))
    bad = {t: v for t, v in excess.items() if v > 1e-9}
    words = {"clk_to_q": lambda v: f"clk-to-Q {worst_clk_to_q_ps(res):.1f} ps > {lim['clk_to_q_bound_ps']:g} ps",
             "setup_rise": lambda v: f"setup (rising D) fails at {lim['setup_bound_ps']:g} ps",
             "setup_fall": lambda v: f"setup (falling D) fails at {lim['setup_bound_ps']:g} ps",
             "area": lambda v: f"area {_figure(res, 'area_um2'):.4f} um2 > {lim['area_bound_um2']:g} um2",
             "flag": lambda v: f"flag test: {int(v)} wrong ({'; '.join((res['flag'].get('wrong') or [])[:2])})"}
    objective = cap_ff(res) / cap_ff(ref) + lim["energy_weight"] * _figure(res, "energy_idle_fj") / _figure(ref, "energy_idle_fj")
    return {"feasible": not bad, "objective": objective, "violations": excess,
            "reason": "; ".join(words[t](v) for t, v in bad.items())}


def best(trials: list[dict]) -> dict:
    """The feasible trial of least objective (the earlier one on a tie); LoopError if none."""
    ok = [t for t in trials if t["verdict"]["feasible"]]
    if not ok:
        raise LoopError("no trial meets the bounds of the cell's spec.yaml (the start neither): nothing to choose")
    return min(ok, key=lambda t: (t["verdict"]["objective"], t["trial"]))


# --- the search space ----------------------------------------------------------------------------------
def _distributions(space) -> dict:
    import optuna
    return {p: optuna.distributions.IntDistribution(0, len(grid) - 1) for p, _devs, grid in space}


def _widths(space, params: dict, order: list[str]) -> dict[str, float]:
    w = {d: grid[params[p]] for p, devs, grid in space for d in devs}
    return {d: w[d] for d in order}


def _evaluate(job: tuple[str, dict, bool]) -> dict:
    name, widths, cache = job
    return sizing.evaluate(name, widths, cache=cache)


# --- the loop ------------------------------------------------------------------------------------------
def size(name: str, trials: int, seed: int, out: Path | None = None, report_dir: Path | None = None,
         jobs: int | None = None, cache: bool = True, progress=print) -> dict:
    """Run the loop; write sizing.yaml, <cell>.csv and <cell>.png; return {"trials", "best", ...}.
    ``out``: where sizing.yaml goes (default the cell's folder); ``report_dir``: the history and
    plot (default reports/sizing/). ``cache`` False: every candidate evaluated afresh (and not
    kept). KeyboardInterrupt: the history of the trials told so far is written, then re-raised."""
    import optuna
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    if trials < 1:
        raise spec.SpecError("--trials must be at least 1 (trial 0 is the starting sizing)")
    cell = spec.load(name)
    lim = limits(name)
    start = sizing.start(name)
    order = list(start)
    cell.layout()                      # routed here, once, before any worker draws inside it
    spec.load(flow.TAP).layout()
    space = sizing.choices(name)
    dists = _distributions(space)
    sampler = optuna.samplers.TPESampler(seed=seed, n_startup_trials=STARTUP, multivariate=True)
    study = optuna.create_study(direction="minimize", sampler=sampler)
    study.enqueue_trial({p: len(grid) - 1 for p, _d, grid in space})   # trial 0: the start (each W its top)
    out = Path(out) if out else cell.folder
    report_dir = Path(report_dir) if report_dir else REPORTS
    history: list[dict] = []
    ref: dict | None = None
    workers = max(1, min(jobs or tech.cores(), BATCH))
    progress(f"size {name}: {trials} trials (trial 0 the start), seed {seed}, {len(space)} free widths, "
             f"{workers} worker(s), batches of {BATCH}")
    pool = ProcessPoolExecutor(max_workers=workers)
    asked, cands, futures = [], [], []
    interrupted = False
    try:
        while len(history) < trials:
            asked = [study.ask(dists) for _ in range(min(BATCH, trials - len(history)))]
            cands = [_widths(space, t.params, order) for t in asked]
            futures = [pool.submit(_evaluate, (name, c, cache)) for c in cands]
            results = [f.result() for f in futures]
            for t, cand, res in zip(asked, cands, results):
                if ref is None:
                    if res["status"] != "ok":
                        raise LoopError(f"{name}: the starting sizing did not evaluate ({res['status']} at "
                                        f"{res['stage']}: {res['reason']}); nothing to measure against")
                    ref = res
                verdict = judge(res, lim, ref)
                rec = {"trial": t.number, "widths_um": cand, "result": res, "verdict": verdict}
                history.append(rec)
                if verdict["objective"] is None:
                    study.tell(t, state=optuna.trial.TrialState.FAIL)
                else:
                    scale = {"clk_to_q": lim["clk_to_q_bound_ps"], "area": lim["area_bound_um2"]}
                    for term, v in verdict["violations"].items():
                        t.set_constraint(term, v / scale.get(term, 1.0))
                    study.tell(t, verdict["objective"])
                progress(_line(rec, best_or_none(history), trials))
            write_history(name, history, report_dir / f"{name}.csv")
    except KeyboardInterrupt:
        interrupted = True
        pool.shutdown(wait=False, cancel_futures=True)
        # the trials of this batch that finished (evaluate() kept each in its cache as it ended),
        # written with the others; the sampler is not told (the rerun replays it in trial order)
        told = {rec["trial"] for rec in history}
        finished = [(t, cand, f.result()) for t, cand, f in zip(asked, cands, futures)
                    if t.number not in told and f.done() and not f.cancelled() and f.exception() is None
                    and f.result()["status"] != "error"]
        if ref is None and finished and finished[0][0].number == 0 and finished[0][2]["status"] == "ok":
            ref = finished[0][2]
        for t, cand, res in finished:
            verdict = judge(res, lim, ref) if ref is not None else {
                "feasible": False, "objective": None, "violations": {}, "reason": "the start is not evaluated yet"}
            history.append({"trial": t.number, "widths_um": cand, "result": res, "verdict": verdict})
        history.sort(key=lambda rec: rec["trial"])
        write_history(name, history, report_dir / f"{name}.csv")
        progress(f"interrupted: {len(history)} trials finished, each kept in {sizing.BUILD / name / 'cache'} "
                 f"(the history: {report_dir / (name + '.csv')}); the same command resumes from there")
        raise
    finally:   # on an error too: no worker outlives the loop
        if not interrupted:
            pool.shutdown(wait=True, cancel_futures=True)
    chosen = best(history)
    command = f"python -m nudgeflops size {name} --trials {trials} --seed {seed}"
    files.write_atomic(out / "sizing.yaml", sizing_text(name, chosen, history[0], command))
    plot(name, history, chosen, report_dir / f"{name}.png")
    progress(f"chose trial {chosen['trial']}: {_summary(chosen['result'])}; start: {_summary(history[0]['result'])}")
    progress(f"wrote {out / 'sizing.yaml'}, {report_dir / (name + '.csv')}, {report_dir / (name + '.png')}")
    return {"cell": name, "trials": history, "best": chosen, "start": history[0], "seed": seed}


def best_or_none(history: list[dict]) -> dict | None:
    try:
        return best(history)
    except LoopError:
        return None


def _summary(res: dict) -> str:
    f = res["figures"]
    return (f"CLK cap {f['clk_cap_rise_ff']:.3f}/{f['clk_cap_fall_ff']:.3f} fF, clk-to-Q "
            f"{f['clk_to_q_rise_ps']:.0f}/{f['clk_to_q_fall_ps']:.0f} ps, energy (D idle) {f['energy_idle_fj']:.1f} fJ")


def _line(rec: dict, top: dict | None, trials: int) -> str:
    res, v = rec["result"], rec["verdict"]
    head = f"  trial {rec['trial']:3d}/{trials - 1}{' (cached)' if res.get('cached') else ''}: "
    if v["objective"] is None:
        body = v["reason"][:120]
    else:
        body = (f"{_summary(res)}, objective {v['objective']:.4f}, "
                + ("meets the bounds" if v["feasible"] else v["reason"][:100]))
    tail = (f" | best so far: trial {top['trial']}, objective {top['verdict']['objective']:.4f}, CLK cap "
            f"{cap_ff(top['result']):.3f} fF" if top else " | no trial meets the bounds yet")
    return head + body + tail


# --- what the loop writes -----------------------------------------------------------------------------
def _revision() -> str:
    try:
        return subprocess.run(["git", "describe", "--always", "--dirty"], cwd=spec.ROOT, capture_output=True,
                              text=True, timeout=30).stdout.strip() or "unknown"
    except (OSError, subprocess.SubprocessError):
        return "unknown"


def sizing_text(name: str, chosen: dict, start: dict, command: str) -> str:
    f, s = chosen["result"]["figures"], start["result"]["figures"]
    lines = [f"# The sizing `make` builds, chosen by the sizing loop (nudgeflops/sizeloop.py):",
             f"#   {command}   (tree {_revision()})",
             f"# trial {chosen['trial']}, objective {chosen['verdict']['objective']:.4f} (the start: "
             f"{start['verdict']['objective']:.4f}); evaluate() at tt:",
             f"#   CLK cap rise / fall {f['clk_cap_rise_ff']:.3f} / {f['clk_cap_fall_ff']:.3f} fF "
             f"(start {s['clk_cap_rise_ff']:.3f} / {s['clk_cap_fall_ff']:.3f})",
             f"#   clk-to-Q rise / fall {f['clk_to_q_rise_ps']:.1f} / {f['clk_to_q_fall_ps']:.1f} ps "
             f"(start {s['clk_to_q_rise_ps']:.1f} / {s['clk_to_q_fall_ps']:.1f})",
             f"#   energy per clock D idle / toggling {f['energy_idle_fj']:.2f} / {f['energy_toggle_fj']:.2f} fJ "
             f"(start {s['energy_idle_fj']:.2f} / {s['energy_toggle_fj']:.2f})",
             f"# Every trial: reports/sizing/{name}.csv. Device -> W (um); L is 0.15 um.",
             "widths_um:"]
    lines += [f"  {d}: {w:g}" for d, w in chosen["widths_um"].items()]
    return "\n".join(lines) + "\n"


def columns(devices: list[str]) -> list[str]:
    return (["trial", "status", "stage", "feasible", "objective", *FIGURES, "setup_rise", "setup_fall", "flag",
             "reason"] + [f"W_{d}_um" for d in devices])


def write_history(name: str, history: list[dict], path: Path) -> Path:
    """Every trial so far, one row each, in trial order (written whole: a reader never sees half)."""
    devices = list(sizing.start(name))
    buf = io.StringIO()
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(columns(devices))
    for rec in history:
        res, v = rec["result"], rec["verdict"]
        f = res.get("figures") or {}
        setup = f.get("setup") or {}
        flag = res.get("flag")
        row = [rec["trial"], res["status"], res.get("stage") or "", "yes" if v["feasible"] else "no",
               "" if v["objective"] is None else f"{v['objective']:.5f}"]
        row += ["" if k not in f else f"{f[k]:.4f}" for k in FIGURES]
        row += ["" if d not in setup else ("pass" if setup[d]["pass"] else "fail") for d in ("rise", "fall")]
        row += ["" if not isinstance(flag, dict) else ("pass" if flag["pass"] else "fail")]
        row += [v["reason"]]
        row += [f"{rec['widths_um'][d]:g}" for d in devices]
        w.writerow(row)
    return files.write_atomic(path, buf.getvalue())


def read_history(path: Path) -> list[dict]:
    """The rows of a history file, checked against its header (a row of another width, or a file
    without the header, is an error: never read as fewer trials)."""
    if not path.is_file():
        raise LoopError(f"{path}: missing")
    rows = list(csv.reader(path.read_text().splitlines()))
    if not rows or rows[0][:4] != ["trial", "status", "stage", "feasible"]:
        raise LoopError(f"{path}: no header (trial, status, stage, feasible, ...)")
    head = rows[0]
    out = []
    for k, r in enumerate(rows[1:], start=2):
        if len(r) != len(head):
            raise LoopError(f"{path}: line {k} has {len(r)} fields, the header {len(head)}")
        out.append(dict(zip(head, r)))
    return out


def plot(name: str, history: list[dict], chosen: dict, path: Path) -> Path:
    """CLK capacitance, clock-to-Q and energy per clock against trial (a small PNG): filled
    markers meet the bounds, open ones do not; the start dashed, the chosen trial starred."""
    import matplotlib
    import matplotlib.ticker
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    ok = [r for r in history if r["result"]["status"] == "ok"]
    panels = [("CLK cap (mean) fF", cap_ff), ("clk-to-Q (worse) ps", worst_clk_to_q_ps),
              ("energy/clock, D idle, fJ", lambda r: _figure(r, "energy_idle_fj"))]
    fig, axes = plt.subplots(3, 1, figsize=(6, 5.4), sharex=True, dpi=80)
    lim = limits(name)
    for ax, (label, fn) in zip(axes, panels):
        for feas, style in ((True, {"color": "C0"}), (False, {"facecolors": "none", "edgecolors": "C3"})):
            pts = [(r["trial"], fn(r["result"])) for r in ok if r["verdict"]["feasible"] is feas]
            if pts:
                ax.scatter(*zip(*pts), s=14, label="meets the bounds" if feas else "does not", **style)
        ax.axhline(fn(history[0]["result"]), color="0.5", ls="--", lw=0.8, label="start")
        ax.scatter([chosen["trial"]], [fn(chosen["result"])], marker="*", s=90, color="C2", zorder=3, label="chosen")
        if label.startswith("clk-to-Q"):
            ax.axhline(lim["clk_to_q_bound_ps"], color="C3", lw=0.8, label="bound")
        ax.set_ylabel(label, fontsize=8)
        ax.tick_params(labelsize=7)
    axes[0].legend(fontsize=6, ncol=5, loc="upper right")
    axes[0].set_title(f"{name}: {len(history)} trials ({len(history) - len(ok)} not evaluated)", fontsize=9)
    axes[-1].set_xlabel("trial", fontsize=8)
    axes[-1].xaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    buf = io.BytesIO()
    fig.savefig(buf, format="png", metadata={"Software": None})
    plt.close(fig)
    return files.write_atomic(path, buf.getvalue())


def main_size(name: str, trials: int, seed: int, out: str | None, report_dir: str | None, jobs: int | None,
              cache: bool) -> int:
    try:
        size(name, trials, seed, Path(out) if out else None, Path(report_dir) if report_dir else None, jobs, cache,
             progress=lambda s: print(s, flush=True))
    except KeyboardInterrupt:
        return 130
    except LoopError as exc:
        print(f"nudgeflops: {exc}", file=sys.stderr)
        return 1
    return 0
