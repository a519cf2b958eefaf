"""kitxor finds a planted copy of a kit cell (as drawn and mirrored) and not a nudged one."""
import klayout.db as db


KIT_CELL = "sky130_fd_sc_hd__inv_1"


def _planted_gds(tmp_path):
    from nudgeflops import tech

    kit = db.Layout()
    kit.read(str(tech.hd_gds()))
    src = kit.cell(KIT_CELL)
    out = db.Layout()
    out.dbu = kit.dbu

    def copy(name, trans=db.Trans.R0):
        cell = out.create_cell(name)
        for idx in kit.layer_indexes():
            info = kit.get_info(idx)
            region = db.Region(src.begin_shapes_rec(idx)).transformed(trans)  # flattened copy
            cell.shapes(out.layer(info.layer, info.datatype)).insert(region)
        return cell

    copy("nudge_sc__planted_1")
    copy("nudge_sc__planted_m", db.Trans.M90)  # mirrored about the y axis
    moved = copy("nudge_sc__planted_moved")
    poly = moved.shapes(out.layer(66, 20))
    shape = next(iter(poly.each()))
    poly.transform(shape, db.Trans(50, 0))  # nudge one poly shape by 0.05 um
    path = tmp_path / "planted.gds"
    out.write(str(path))
    return path


def test_planted_copies_found_nudged_copy_distinct(tmp_path):
    from nudgeflops import kitxor

    found = kitxor.compare(_planted_gds(tmp_path),
                           ["nudge_sc__planted_1", "nudge_sc__planted_m", "nudge_sc__planted_moved"])
    assert KIT_CELL in found["nudge_sc__planted_1"]
    assert KIT_CELL in found["nudge_sc__planted_m"]
    assert found["nudge_sc__planted_moved"] == []



def test_an_empty_cell_or_an_empty_kit_is_an_error_not_distinct(tmp_path, monkeypatch):
    """A cell with no shapes in the compared layers equals no kit cell: an error, not 'distinct'.
    A kit GDS that holds no kit cell leaves nothing to compare with: an error too."""
    import pytest
    from nudgeflops import kitxor, tech

    planted = _planted_gds(tmp_path)   # made from the real kit, before the kit is swapped below
    out = db.Layout()
    out.create_cell("nudge_sc__empty_1")
    empty = tmp_path / "empty.gds"
    out.write(str(empty))
    with pytest.raises(ValueError, match="nudge_sc__empty_1 has no diffusion"):
        kitxor.compare(empty, ["nudge_sc__empty_1"])
    monkeypatch.setattr(tech, "hd_gds", lambda: empty)
    with pytest.raises(ValueError, match="no sky130_fd_sc_hd__"):
        kitxor.compare(planted, ["nudge_sc__planted_1"])
