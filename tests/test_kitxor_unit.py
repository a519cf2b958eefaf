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
