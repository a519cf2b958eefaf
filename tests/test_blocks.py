"""Block configs and the sign-off helpers that need no ORFS run (the run itself: make blocks)."""
import subprocess

from nudgeflops import blocks, spec


def _var(block, name):
    cfg = blocks.BLOCKS / block / "config.mk"
    out = subprocess.run(["make", "-s", "-f", "-", "print"], input=f"include {cfg}\nprint:\n\t@echo $({name})\n",
                         capture_output=True, text=True, cwd="/")
    return out.stdout.split()


def test_block_configs_point_into_this_clone():
    assert "counter4" in blocks.names()
    for block in blocks.names():
        for var in ("ADDITIONAL_LEFS", "ADDITIONAL_LIBS", "ADDITIONAL_GDS", "VERILOG_FILES", "SDC_FILE"):
            paths = _var(block, var)
            assert paths, f"{block}: {var} empty"
            for p in paths:
                assert p.startswith(str(spec.ROOT) + "/"), f"{block}: {var} {p} outside the clone"
        gds = _var(block, "ADDITIONAL_GDS")
        assert {p.rsplit("/", 1)[1][:-4] for p in gds} == {c.name for c in spec.all_cells()}
        # our physical cells and tie, none of the kit's
        assert _var(block, "TAP_CELL_NAME") == ["nudge_sc__tap_1"]
        assert all(c.startswith("nudge_sc__") for c in _var(block, "FILL_CELLS"))
        assert _var(block, "TIEHI_CELL_AND_PORT")[0] == "nudge_sc__conb_1"
        assert _var(block, "TIELO_CELL_AND_PORT")[0] == "nudge_sc__conb_1"


def test_pin_copy_touches_the_top_cell_only(tmp_path):
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.dbu = 0.001
    top, child = layout.create_cell("top"), layout.create_cell("child")
    top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans()))
    top.shapes(layout.layer(69, 16)).insert(kdb.Box(0, 0, 140, 140))
    top.shapes(layout.layer(69, 16)).insert(kdb.Text("pin", 70, 70))
    child.shapes(layout.layer(67, 16)).insert(kdb.Box(0, 0, 170, 170))
    layout.write(str(tmp_path / "a.gds"))
    assert blocks.signoff_gds(tmp_path / "a.gds", tmp_path / "b.gds", "top") == {"met2": 1}
    out = kdb.Layout()
    out.read(str(tmp_path / "b.gds"))
    drawn = out.find_layer(69, 20)
    assert out.cell("top").shapes(drawn).size() == 1
    assert out.find_layer(67, 20) is None


def test_kinds():
    assert blocks._kind("nudge_sc__tap_1", "CORE_WELLTAP") == "nudge_sc tap"
    assert blocks._kind("nudge_sc__fill_8", "CORE_SPACER") == "nudge_sc fill/decap"
    assert blocks._kind("nudge_sc__dffsl_1", "CORE") == "nudge_sc flop"
    assert blocks._kind("sky130_fd_sc_hd__nand2_1", "CORE") == "sky130_fd_sc_hd logic"
