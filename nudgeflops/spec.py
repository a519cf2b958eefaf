"""Reading and checking a cell's folder: spec.yaml (pins, function, circuit, tests and limits)
and layout.yaml (the layout recipe: a generator and its parameters).

A wrong or missing key is one clear error naming the file and the key."""
from __future__ import annotations

import inspect
import os
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import cellgen, stick, xschem  # noqa: F401  (stick registers its generator)
from .layout import port_numbering

ROOT = Path(__file__).resolve().parent.parent
# NUDGEFLOPS_CELLS points the tools at another cells folder (the tests' bad inputs use it)
CELLS = Path(os.environ.get("NUDGEFLOPS_CELLS", ROOT / "cells"))

SPEC_KEYS = {"cell", "kind", "description", "function", "pins", "circuit", "test", "lef_class", "flag", "liberty",
             "sizing"}
# what the sizing loop holds a candidate to (bounds) and what it minimises (nudgeflops/sizeloop.py)
SIZING_KEYS = {"setup_bound_ps", "clk_to_q_bound_ps", "area_bound_um2", "energy_weight"}
SPEC_REQUIRED = {"cell", "kind", "pins", "test"}
KINDS = {"logic", "tie", "tap", "fill", "flop"}
PIN_DIRS = {"input", "output", "power", "ground"}
TEST_KEYS = {
    "vectors": {"kind", "vectors", "period_ps", "strobe_ps", "slew_ps", "load_ff", "seed"},
    "tie_dc": {"kind", "load_ua", "hi_min_v", "lo_max_v"},
    "tap_dc": {"kind", "probe_r_ohm", "max_drop_mv"},
    "fill_dc": {"kind", "cap_min_ff", "leak_max_na"},
    "flop_vectors": {"kind", "vectors", "period_ps", "high_ps", "d_lead_ps", "strobe_ps", "slew_ps",
                     "load_ff", "seed"},
    # a flagging flop against its model: random D, each arrival early (well before the edge) or
    # inside the detection window less its guard band; period, high time, strobe from ``flag``
    "flag_vectors": {"kind", "cycles", "seed", "early_ps"},
}
FLAG_KEYS = {"valid", "clears", "period_ps", "high_ps", "strobe_ps", "slew_ps", "load_ff", "sweep_ps", "corners",
             "cut_node", "resolution_ps"}
LIBERTY_KEYS = {"latch", "err_function", "err_from_d", "err_clear"}
FLAG_CORNER_KEYS = {"window_ps", "guard_ps", "capture_ps", "step_ps", "model"}
POWER_PINS = ["VPWR", "VGND", "VPB", "VNB"]


class SpecError(ValueError):
    pass


@dataclass
class Cell:
    name: str
    folder: Path
    spec: dict
    recipe: dict

    @property
    def kind(self) -> str:
        return self.spec["kind"]

    @property
    def pins(self) -> dict[str, str]:
        return self.spec["pins"]

    @property
    def signal_pins(self) -> list[tuple[str, str]]:
        return [(p, d) for p, d in self.pins.items() if d in ("input", "output")]

    @property
    def schematic(self) -> Path:
        return self.folder / "schematic" / f"{self.name}.sch"

    @property
    def symbol(self) -> Path:
        return self.folder / "schematic" / f"{self.name}.sym"

    @property
    def verilog(self) -> Path:
        return self.folder / f"{self.name}.v"

    @property
    def has_devices(self) -> bool:
        return bool(self.spec.get("circuit"))

    @property
    def sizing_file(self) -> Path:
        """The sizing `make` builds (the sizing loop writes it)."""
        return self.folder / "sizing.yaml"

    @property
    def sizing_start_file(self) -> Path:
        """The sizing the cell was drawn and routed with: the loop starts from it, and its widths
        are the envelope every candidate is drawn inside (nudgeflops/stick.py)."""
        return self.folder / "sizing_start.yaml"

    @property
    def sized(self) -> bool:
        return self.sizing_start_file.is_file()

    def sizing(self, start: bool = False) -> dict[str, float]:
        """Every device's W (um) from sizing.yaml (``start``: sizing_start.yaml), checked: each
        device of the circuit once, on the 5 nm grid, nfet >= 0.36 um, pfet >= 0.42 um."""
        path = self.sizing_start_file if start else self.sizing_file
        data = _load_yaml(path)
        widths = data.get("widths_um")
        if not isinstance(widths, dict) or set(data) - {"widths_um"}:
            raise SpecError(f"{path}: expected one mapping widths_um: {{device: W um}}")
        devs = {d["name"]: d for d in self._circuit()}
        return check_widths(path, devs, widths, complete=True)

    def _circuit(self) -> list[dict]:
        try:
            return xschem.parse_circuit(self.spec.get("circuit") or {})
        except ValueError as exc:
            raise SpecError(f"{self.folder / 'spec.yaml'}: circuit: {exc}") from None

    def devices(self, widths: dict[str, float] | None = None) -> list[dict]:
        """The circuit's devices, each W from the sizing in use (sizing.yaml) where the cell has
        sizing files, with ``widths`` (um, device -> W) over it."""
        devs = self._circuit()
        by_name = {d["name"]: d for d in devs}
        sized = self.sizing() if self.sized else {}
        if widths:
            sized = {**sized, **check_widths("widths", by_name, widths, complete=False)}
        for d in devs:
            if self.sized and d["W"] is not None:
                raise SpecError(f"{self.folder / 'spec.yaml'}: circuit: {d['name']} states a W, but the cell's "
                                f"widths live in {self.sizing_file.name} (one place)")
            if d["name"] in sized:
                d["W"] = sized[d["name"]]
            if d["W"] is None:
                raise SpecError(f"{self.folder / 'spec.yaml'}: circuit: {d['name']} has no W and the cell "
                                f"has no {self.sizing_start_file.name}")
        return devs

    def envelope(self) -> list[dict] | None:
        """The devices at the starting sizing (the widths the cell is routed at), or None for a
        cell without sizing files."""
        return self.devices(self.sizing(start=True)) if self.sized else None

    def layout(self, widths: dict[str, float] | None = None):
        gen = cellgen.GENERATORS[self.recipe["generator"]]
        params = dict(self.recipe.get("params", {}) or {})
        accepts = inspect.signature(gen).parameters
        if "circuit" in accepts:
            params["circuit"] = self.devices(widths)
        if "envelope" in accepts and self.sized:
            params["envelope"] = self.envelope()
        lay = gen(self.name, **params)
        lay.port_order = port_numbering(list(self.pins))
        return lay


GRID_UM = 0.005


def w_min_um(kind: str) -> float:
    """The least W of a logic device (tech.rules; nfet 0.36-0.42 um is the kit's
    special_nfet_01v8, as Magic extracts it)."""
    from . import tech
    rl = tech.rules()
    return tech.to_um(rl.nfet_w_min if kind == "nfet" else rl.pfet_w_min)


# Seen here: Magic's sky130A extraction names a 0.415 um standard-cell nfet
# sky130_fd_pr__nfet_01v8 (its test is `w>=0.42`), whose models start at 0.42 um, so ngspice finds
# no model for it ("could not find a valid modelname"); 0.41 um is extracted as special_nfet_01v8,
# as every W from 0.36 um up. On the 5 nm grid 0.415 um is the one such width.
NFET_GAP_UM = (xschem.SPECIAL_NFET_BELOW_UM - 0.01, xschem.SPECIAL_NFET_BELOW_UM)


def not_drawable(kind: str, w_um: float) -> str:
    """Why a W cannot be used ('' if it can): an nfet strictly between NFET_GAP_UM."""
    lo, hi = NFET_GAP_UM
    if kind == "nfet" and lo + 1e-9 < w_um < hi - 1e-9:
        return (f"nfet W {w_um:g} um: Magic extracts it as sky130_fd_pr__nfet_01v8, which has no model "
                f"below {hi:g} um (an nfet is at most {lo:g} um, as special_nfet_01v8, or at least {hi:g} um)")
    return ""


def check_widths(where, devices: dict[str, dict], widths: dict, complete: bool) -> dict[str, float]:
    """Device widths (um) checked against the circuit: known devices, numbers on the 5 nm grid,
    at least each type's minimum; ``complete``: every device given."""
    out = {}
    for dev, w in widths.items():
        if dev not in devices:
            raise SpecError(f"{where}: device {dev!r} is not in the circuit")
        if isinstance(w, bool) or not isinstance(w, (int, float)):
            raise SpecError(f"{where}: {dev}: W must be a number (um), not {w!r}")
        if abs(w / GRID_UM - round(w / GRID_UM)) > 1e-6:
            raise SpecError(f"{where}: {dev}: W {w} um is off the {GRID_UM} um grid")
        kind = devices[dev]["kind"]
        if w < w_min_um(kind) - 1e-9:
            raise SpecError(f"{where}: {dev}: {kind} W {w} um is below {w_min_um(kind)} um")
        why = not_drawable(kind, float(w))
        if why:
            raise SpecError(f"{where}: {dev}: {why}")
        out[dev] = round(float(w), 3)
    if complete:
        missing = sorted(set(devices) - set(out))
        if missing:
            raise SpecError(f"{where}: no W for {', '.join(missing)}")
    return out


def _load_yaml(path: Path) -> dict:
    if not path.is_file():
        raise SpecError(f"{path}: missing")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as exc:
        raise SpecError(f"{path}: not valid YAML ({exc.__class__.__name__})") from None
    if not isinstance(data, dict):
        raise SpecError(f"{path}: expected a mapping at the top")
    return data


def check_spec(path: Path, spec: dict) -> None:
    unknown = set(spec) - SPEC_KEYS
    if unknown:
        raise SpecError(f"{path}: unknown key {sorted(unknown)[0]!r} (allowed: {', '.join(sorted(SPEC_KEYS))})")
    missing = SPEC_REQUIRED - set(spec)
    if missing:
        raise SpecError(f"{path}: missing key {sorted(missing)[0]!r}")
    if spec["cell"] != path.parent.name:
        raise SpecError(f"{path}: cell {spec['cell']!r} does not match its folder {path.parent.name!r}")
    if spec["kind"] not in KINDS:
        raise SpecError(f"{path}: kind {spec['kind']!r} is not one of {sorted(KINDS)}")
    pins = spec["pins"]
    if not isinstance(pins, dict):
        raise SpecError(f"{path}: pins must map pin name to direction")
    for pin, direction in pins.items():
        if direction not in PIN_DIRS:
            raise SpecError(f"{path}: pin {pin}: direction {direction!r} is not one of {sorted(PIN_DIRS)}")
    for p in POWER_PINS:
        if p not in pins:
            raise SpecError(f"{path}: pin {p} missing (every cell has VPWR VGND VPB VNB as in the kit)")
    test = spec["test"]
    if not isinstance(test, dict) or test.get("kind") not in TEST_KEYS:
        raise SpecError(f"{path}: test.kind must be one of {sorted(TEST_KEYS)}")
    unknown = set(test) - TEST_KEYS[test["kind"]]
    if unknown:
        raise SpecError(f"{path}: test: unknown key {sorted(unknown)[0]!r} for a {test['kind']} test")
    missing = TEST_KEYS[test["kind"]] - set(test) - {"seed"}
    if missing:
        raise SpecError(f"{path}: test: missing key {sorted(missing)[0]!r}")


def flag_limits(c: dict) -> list[float]:
    """The arrivals where a rule of the flag test starts or ends, for one corner's statement: the
    window's start and end each less and beyond the guard band, the capture point either side of
    it (nudgeflops/flagbench.py simulates each; the sweep range must hold them)."""
    start, end = c["window_ps"]
    g, cap = c["guard_ps"], c["capture_ps"]
    return [start - g, start + g, end - g, end + g, cap - g, cap + g]


def check_flag(path: Path, flag) -> None:
    """The flag section of a flagging flop: the window per corner and the rules the issue sets
    on its test (guard band at most 15 % of the window on each side, steps at most 10 %)."""
    if not isinstance(flag, dict):
        raise SpecError(f"{path}: flag must be a mapping")
    unknown = set(flag) - FLAG_KEYS
    if unknown:
        raise SpecError(f"{path}: flag: unknown key {sorted(unknown)[0]!r} (allowed: {', '.join(sorted(FLAG_KEYS))})")
    missing = FLAG_KEYS - set(flag) - {"cut_node"}
    if missing:
        raise SpecError(f"{path}: flag: missing key {sorted(missing)[0]!r}")
    for corner, c in (flag["corners"] or {}).items():
        where = f"{path}: flag: corners: {corner}"
        if not isinstance(c, dict) or set(c) - FLAG_CORNER_KEYS or {"window_ps", "guard_ps", "capture_ps", "step_ps"} - set(c):
            raise SpecError(f"{where}: expected {', '.join(sorted(FLAG_CORNER_KEYS))}")
        start, end = c["window_ps"]
        width = end - start
        if width <= 0:
            raise SpecError(f"{where}: window_ps must be [start, end] with start < end")
        if c["guard_ps"] > 0.15 * width:
            raise SpecError(f"{where}: guard_ps {c['guard_ps']} exceeds 15% of the {width} ps window")
        if c["step_ps"] > 0.10 * width:
            raise SpecError(f"{where}: step_ps {c['step_ps']} exceeds 10% of the {width} ps window")
        lo, hi = flag["sweep_ps"]
        if not all(lo <= x <= hi for x in flag_limits(c)):
            raise SpecError(f"{where}: sweep_ps {flag['sweep_ps']} must hold the window's ends and the capture "
                            f"point less and plus the guard (the flag test simulates each)")
        res = flag["resolution_ps"]
        if not isinstance(res, (int, float)) or isinstance(res, bool) or not 0 < res <= c["step_ps"]:
            raise SpecError(f"{where}: resolution_ps must be a number above 0 and at most step_ps {c['step_ps']}")


def check_liberty(path: Path, lib) -> None:
    """The liberty section of a flagging flop: how ERR is written and characterized."""
    if not isinstance(lib, dict):
        raise SpecError(f"{path}: liberty must be a mapping")
    unknown = set(lib) - LIBERTY_KEYS
    if unknown:
        raise SpecError(f"{path}: liberty: unknown key {sorted(unknown)[0]!r} (allowed: {', '.join(sorted(LIBERTY_KEYS))})")
    if lib.get("err_from_d") not in ("high", "low"):
        raise SpecError(f"{path}: liberty: err_from_d must be high or low (the CLK level while D moves ERR)")
    if lib.get("err_clear") not in ("rising", "falling"):
        raise SpecError(f"{path}: liberty: err_clear must be rising or falling (the CLK edge that clears ERR)")
    if not isinstance(lib.get("err_function"), str):
        raise SpecError(f"{path}: liberty: err_function must be a Liberty expression")
    latch = lib.get("latch")
    if latch is not None and (not isinstance(latch, dict) or set(latch) != {"name", "data_in", "enable"}):
        raise SpecError(f"{path}: liberty: latch must be {{name, data_in, enable}}")


def check_sizing(path: Path, sizing) -> None:
    """The sizing section of a flop: what the sizing loop holds a candidate to."""
    if not isinstance(sizing, dict) or set(sizing) != SIZING_KEYS:
        raise SpecError(f"{path}: sizing: expected the keys {', '.join(sorted(SIZING_KEYS))}")
    for key in sorted(SIZING_KEYS):
        value = sizing[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SpecError(f"{path}: sizing: {key} must be a number")
        if key == "energy_weight" and value < 0:
            raise SpecError(f"{path}: sizing: {key} must be at least 0")
        if key in ("clk_to_q_bound_ps", "area_bound_um2") and value <= 0:
            raise SpecError(f"{path}: sizing: {key} must be above 0")


def check_recipe(path: Path, recipe: dict) -> None:
    unknown = set(recipe) - {"generator", "params"}
    if unknown:
        raise SpecError(f"{path}: unknown key {sorted(unknown)[0]!r} (allowed: generator, params)")
    gen = cellgen.GENERATORS.get(recipe.get("generator"))
    if gen is None:
        raise SpecError(f"{path}: generator must be one of {sorted(cellgen.GENERATORS)}")
    allowed = set(inspect.signature(gen).parameters) - {"name", "circuit", "envelope"}
    for key in recipe.get("params", {}) or {}:
        if key not in allowed:
            raise SpecError(f"{path}: params: unknown key {key!r} for generator {recipe['generator']} "
                            f"(allowed: {', '.join(sorted(allowed))})")


def load(name: str, cells_dir: Path = CELLS) -> Cell:
    folder = cells_dir / name
    if not folder.is_dir():
        raise SpecError(f"no cell {name!r} in {cells_dir}")
    spec_path, recipe_path = folder / "spec.yaml", folder / "layout.yaml"
    spec, recipe = _load_yaml(spec_path), _load_yaml(recipe_path)
    check_spec(spec_path, spec)
    if "flag" in spec:
        check_flag(spec_path, spec["flag"])
    if "liberty" in spec:
        check_liberty(spec_path, spec["liberty"])
    if "sizing" in spec:
        check_sizing(spec_path, spec["sizing"])
    check_recipe(recipe_path, recipe)
    return Cell(name, folder, spec, recipe)


def all_cells(cells_dir: Path = CELLS) -> list[Cell]:
    return [load(p.name, cells_dir) for p in sorted(cells_dir.iterdir()) if (p / "spec.yaml").is_file()]
