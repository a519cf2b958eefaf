"""Bad input: one clear line on stderr and exit code 2."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

from nudgeflops import spec

ROOT = spec.ROOT
CASES = Path(__file__).parent / "cases"


def run_cli(args, **env_changes):
    env = dict(os.environ)
    for k, v in env_changes.items():
        if v is None:
            env.pop(k, None)
        else:
            env[k] = v
    return subprocess.run([sys.executable, "-m", "nudgeflops", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def one_line_error(proc, *words):
    assert proc.returncode == 2, (proc.returncode, proc.stdout, proc.stderr)
    lines = [l for l in proc.stderr.splitlines() if l.strip()]
    assert len(lines) == 1, proc.stderr
    for w in words:
        assert w in lines[0], lines[0]


def test_pdk_root_unset():
    one_line_error(run_cli(["build"], PDK_ROOT=None), "PDK_ROOT is not set")


def test_pdk_root_wrong(tmp_path):
    one_line_error(run_cli(["build"], PDK_ROOT=str(tmp_path)), "holds no sky130A")


def _path_without(tool, tmp_path):
    """PATH with every other tool, as links in one folder, and not ``tool``."""
    folder = tmp_path / f"no_{tool}"
    folder.mkdir()
    for name in ("magic", "netgen", "ngspice", "klayout", "xschem", "iverilog", "vvp"):
        found = shutil.which(name)
        if name != tool and found:
            (folder / name).symlink_to(found)
    return str(folder)


def test_magic_missing(tmp_path):
    one_line_error(run_cli(["build"], PATH=_path_without("magic", tmp_path)), "magic is not on PATH")


def test_ngspice_missing(tmp_path):
    one_line_error(run_cli(["check"], PATH=_path_without("ngspice", tmp_path)), "ngspice is not on PATH")


def test_spec_with_a_wrong_key():
    proc = run_cli(["build"], NUDGEFLOPS_CELLS=str(CASES / "bad_spec_key"))
    one_line_error(proc, "spec.yaml", "unknown key 'colour'")


def test_recipe_with_a_wrong_key():
    proc = run_cli(["build"], NUDGEFLOPS_CELLS=str(CASES / "bad_recipe_key"))
    one_line_error(proc, "layout.yaml", "unknown key 'wn'")


def test_unknown_cell():
    one_line_error(run_cli(["check", "nudge_sc__nonesuch_1"]), "no cell 'nudge_sc__nonesuch_1'")


def test_unknown_block():
    one_line_error(run_cli(["block", "nokit_counter"]), "no block nokit_counter", "counter4")


def test_flow_home_wrong(tmp_path):
    one_line_error(run_cli(["block", "counter4"], FLOW_HOME=str(tmp_path)), "FLOW_HOME")


def test_evaluate_an_unknown_cell_or_a_cell_without_sizing():
    one_line_error(run_cli(["evaluate", "nudge_sc__nonesuch_1"]), "no cell 'nudge_sc__nonesuch_1'")
    one_line_error(run_cli(["evaluate", "nudge_sc__clkinv_1"]), "only the flops are sized")


def test_evaluate_with_a_bad_widths_file(tmp_path):
    bad = tmp_path / "widths.yaml"
    bad.write_text("widths_um:\n  MX1: 0.5\n")
    one_line_error(run_cli(["evaluate", "nudge_sc__dff_1", "--widths", str(bad)]), "no device MX1")
    bad.write_text("MN1: 0.5\n")
    one_line_error(run_cli(["evaluate", "nudge_sc__dff_1", "--widths", str(bad)]), "widths_um")
    one_line_error(run_cli(["evaluate", "nudge_sc__dff_1", "--widths", str(tmp_path / "none.yaml")]),
                   "none.yaml", "FileNotFoundError")
