"""No cell equals a kit cell; a kit cell planted under one of our names is caught."""
import re

from nudgeflops import flow, kitxor, magic, spec, tech


def test_no_cell_equals_a_kit_cell(results):
    for cell in spec.all_cells():
        gds = flow.cell_dir(cell.name) / f"{cell.name}.gds"
        assert kitxor.compare(gds, [cell.name]) == {cell.name: []}


def test_planted_kit_cell_is_caught():
    """The kit's inv_1 .mag renamed to one of our names, through the same Magic GDS step."""
    work = flow.BUILD / "planted"
    work.mkdir(parents=True, exist_ok=True)
    name = "nudge_sc__inv_1"
    text = (flow.kit_mag() / "sky130_fd_sc_hd__inv_1.mag").read_text()
    # drop the pointer to the kit's GDS so Magic writes the drawn geometry under our name
    text = re.sub(r"(?m)^string GDS_(FILE|START|END) .*\n", "", text)
    (work / f"{name}.mag").write_text(text)
    gds = magic.write_gds(name, work, [work], work / f"{name}.gds")
    assert "sky130_fd_sc_hd__inv_1" in kitxor.compare(gds, [name])[name]
