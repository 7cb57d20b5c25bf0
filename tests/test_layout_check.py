"""Layout check tests on clean and damaged mirrors."""

import klayout.db as db
import pytest

from conftest import rewrite_layer
from regsyn import guard, views
from regsyn.checks import layout
from regsyn.primitives import mirror


def write(cell, tmp_path):
    return views.write_gds(cell, tmp_path)


@pytest.fixture(params=["n", "p"])
def mirror_gds(request, tmp_path):
    return write(mirror.mirror(request.param, "s", f"mirror_{request.param}_s"), tmp_path)


def test_clean_mirror_passes(mirror_gds):
    assert layout.check_layout(mirror_gds, matched=True) == []


def test_clean_ring_cells_pass(tmp_path):
    for cell in guard.cells():
        assert layout.check_layout(write(cell, tmp_path), matched=False) == [], cell.name


@pytest.mark.parametrize("side", ["bottom", "left"])
def test_ring_cut_by_one_grid_step_fails(mirror_gds, side):
    def cut(tap):
        box = tap.bbox()
        if side == "bottom":
            slot = db.Box(box.center().x, box.bottom - 10, box.center().x + 5, box.bottom + 400)
        else:
            slot = db.Box(box.left - 10, box.center().y, box.left + 400, box.center().y + 5)
        return tap - db.Region(slot)

    rewrite_layer(mirror_gds, "tap", cut)
    findings = layout.check_layout(mirror_gds, matched=True)
    assert len(findings) == 1
    assert "tap ring missing" in findings[0]


def test_ring_cell_cut_by_one_grid_step_fails(tmp_path):
    path = write(guard.ring_cell("n", "s"), tmp_path)
    rewrite_layer(path, "tap", lambda tap: tap - db.Region(db.Box(5000, -400, 5005, 100)))
    findings = layout.check_layout(path, matched=False)
    assert findings and "tap ring missing" in findings[0]


def test_ring_of_the_wrong_type_fails(tmp_path):
    path = write(mirror.mirror("n", "s"), tmp_path)

    # Turn the p+ ring into an n+ ring by swapping its implant
    layout_ = db.Layout()
    layout_.read(str(path))
    top = layout_.top_cells()[0]
    psdm = layout_.find_layer(94, 20)
    nsdm = layout_.find_layer(93, 44)
    top.shapes(nsdm).insert(top.shapes(psdm))
    top.shapes(psdm).clear()
    layout_.write(str(path))
    findings = layout.check_layout(path, matched=True)
    assert findings and "p+ tap ring missing" in findings[0]


@pytest.mark.parametrize("end", ["first", "last"])
def test_removed_dummy_fails(mirror_gds, end):
    def drop_end_finger(poly):
        fingers = sorted(poly.each(), key=lambda polygon: polygon.bbox().left)
        victim = fingers[0] if end == "first" else fingers[-1]
        return poly - db.Region(victim)

    rewrite_layer(mirror_gds, "poly", drop_end_finger)
    findings = layout.check_layout(mirror_gds, matched=True)
    assert len(findings) == 1
    assert f"{end} end dummy missing" in findings[0]


@pytest.mark.parametrize("layer", ["li", "mcon"])
def test_dummy_gate_cut_off_the_rail_fails(mirror_gds, layer):
    # Remove the li pad or the mcon over the first dummy's gate contact, so the gate floats
    gds = db.Layout()
    gds.read(str(mirror_gds))
    poly = db.Region(gds.top_cells()[0].shapes(gds.find_layer(66, 20)))
    finger = min(poly.each(), key=lambda polygon: polygon.bbox().left).bbox()

    def drop_gate_contact(shapes):
        pads = [p for p in shapes.each()
                if p.bbox().top < 0 and p.bbox().bottom >= finger.bottom
                and p.bbox().left >= finger.left and p.bbox().right <= finger.right]
        assert len(pads) == 1
        return shapes - db.Region(pads[0])

    rewrite_layer(mirror_gds, layer, drop_gate_contact)
    findings = layout.check_layout(mirror_gds, matched=True)
    assert len(findings) == 1
    assert "first end dummy missing" in findings[0]


def test_unmatched_cell_is_not_judged_for_dummies(mirror_gds):
    rewrite_layer(mirror_gds, "poly", lambda poly: poly - db.Region(sorted(poly.each(), key=lambda p: p.bbox().left)[0]))
    assert layout.check_layout(mirror_gds, matched=False) == []


def test_missing_gds_fails(tmp_path):
    with pytest.raises(layout.LayoutError, match="missing"):
        layout.check_layout(tmp_path / "absent.gds", matched=True)


def test_garbled_gds_fails(cases):
    with pytest.raises(layout.LayoutError, match="cannot read"):
        layout.check_layout(cases / "garbled.gds", matched=True)


def test_command_line_fails_on_a_missing_file(tmp_path, capsys):
    assert layout.main([str(tmp_path / "absent.gds"), "--matched"]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_command_line_passes_a_clean_mirror(mirror_gds, capsys):
    assert layout.main([str(mirror_gds), "--matched"]) == 0
    assert "1 of 1 files pass" in capsys.readouterr().out


# Implant enclosure


def boxes(*corners):
    region = db.Region()
    for corner in corners:
        region.insert(db.Box(*corner))
    return region


def implant_faults(diff, nsdm, psdm=()):
    return layout.implant_faults("probe", boxes(*diff), {"nsdm": boxes(*nsdm), "psdm": boxes(*psdm)}, 0.001)


def test_implant_enclosure_at_the_limit_passes():
    assert implant_faults([(0, 0, 1000, 500)], [(-125, -125, 1125, 625)]) == []


def test_implant_enclosure_one_grid_step_short_fails_with_its_figure():
    findings = implant_faults([(0, 0, 1000, 500)], [(-120, -125, 1125, 625)])
    assert len(findings) == 1
    assert "nsdm encloses n+ diffusion or tap by 0.120 um at (0.000, 0.250) um" in findings[0]
    assert "on 1 edges (implant enclosure short)" in findings[0]


@pytest.mark.parametrize("short_side", ["left", "right"])
def test_implant_enclosure_names_the_least_of_two_short_edges(short_side):
    left, right = (50, 100) if short_side == "left" else (100, 50)
    findings = implant_faults([(0, 0, 1000, 500), (2000, 0, 3000, 500)], [(-left, -125, 3000 + right, 625)])
    assert len(findings) == 1
    place = "(0.000, 0.250)" if short_side == "left" else "(3.000, 0.250)"
    assert f"by 0.050 um at {place} um" in findings[0] and "on 2 edges" in findings[0]


def test_butting_edge_needs_no_implant_enclosure():
    diff = [(0, 0, 1000, 500), (1000, 0, 1500, 500)]
    assert implant_faults(diff, [(-125, -125, 1000, 625)], [(1000, -125, 1625, 625)]) == []


def test_edge_that_butts_nothing_needs_the_enclosure():
    findings = implant_faults([(0, 0, 1000, 500)], [(-125, -125, 1000, 625)])
    assert len(findings) == 1 and "by 0.000 um at (1.000, 0.250) um" in findings[0]


def test_psdm_enclosure_is_judged_too():
    findings = implant_faults([(0, 0, 1000, 500)], [], [(-125, -125, 1125, 585)])
    assert len(findings) == 1 and "psdm encloses p+ diffusion or tap by 0.085 um" in findings[0]


def test_diffusion_without_implant_fails():
    findings = implant_faults([(0, 0, 1000, 500), (3000, 0, 4000, 500)], [(-125, -125, 1125, 625)])
    assert len(findings) == 1
    assert "(3.000, 0.000)-(4.000, 0.500) um lies in neither nsdm nor psdm (implant missing)" in findings[0]


@pytest.mark.parametrize("kind, implant", [("p", "psdm"), ("n", "nsdm")])
def test_ring_cell_whose_implant_is_one_grid_step_short_fails(tmp_path, kind, implant):
    path = write(guard.ring_cell(kind, "s"), tmp_path)
    rewrite_layer(path, implant, lambda region: region.sized(-5))
    findings = layout.check_layout(path, matched=False)
    assert len(findings) == 1
    assert f"{implant} encloses" in findings[0] and "by 0.120 um" in findings[0]
    assert "(implant enclosure short)" in findings[0]


# Folded reference mirror


@pytest.fixture
def folded_gds(tmp_path):
    return write(mirror.reference(), tmp_path)


def test_clean_folded_mirror_passes(folded_gds):
    assert layout.check_layout(folded_gds, matched=True) == []


def test_folded_mirror_losing_the_dummies_of_its_bottom_row_fails_on_that_row_alone(folded_gds):
    def drop_bottom_dummies(poly):
        bottom = min(polygon.bbox().bottom for polygon in poly.each())
        ends = [p for p in poly.each() if p.bbox().bottom == bottom and p.bbox().width() == 1000]
        assert len(ends) == 2
        return poly - db.Region(ends[0]) - db.Region(ends[1])

    rewrite_layer(folded_gds, "poly", drop_bottom_dummies)
    findings = layout.check_layout(folded_gds, matched=True)
    assert len(findings) == 1
    assert "strip at (0.000, 0.000)" in findings[0] and "end dummy missing" in findings[0]


def test_folded_mirror_with_its_ring_cut_fails_on_every_row(folded_gds):
    rewrite_layer(folded_gds, "tap", lambda tap: tap - db.Region(db.Box(20000, -2000, 20005, 0)))
    findings = layout.check_layout(folded_gds, matched=True)
    assert len(findings) == 8
    assert all("tap ring missing" in finding for finding in findings)


# Common-centroid check on hand-made gate lists


def box(x, y, width=1000, height=1000):
    return db.Box(x, y, x + width, y + height)


def test_groups_on_one_centroid_pass_and_one_grid_step_apart_pass():
    # A B B A: outp at 0 and 3000 nm, outn at 1000 and 2000 nm.
    devices = [(box(0, 0), ("tail", "outp")), (box(1000, 0), ("outn", "tail")),
               (box(2000, 0), ("tail", "outn")), (box(3000, 0), ("outp", "tail"))]
    assert layout.centroid_faults("pair", devices, 0.001) == []
    shifted = devices[:3] + [(box(3010, 0), ("outp", "tail"))]
    assert layout.centroid_faults("pair", shifted, 0.001) == []


@pytest.mark.parametrize("first, second", [("outp", "outn"), ("outn", "outp")])
def test_groups_just_past_one_grid_step_apart_fail_in_either_order(first, second):
    # Moving one of the outp group's two gates by 12 nm moves its centroid by 6 nm.
    devices = [(box(0, 0), ("tail", "outp")), (box(1000, 0), ("outn", "tail")),
               (box(2000, 0), ("tail", "outn")), (box(3012, 0), ("outp", "tail"))]
    renamed = [(gate, tuple({"outp": first, "outn": second}.get(net, net) for net in nets)) for gate, nets in devices]
    findings = layout.centroid_faults("pair", renamed, 0.001)
    assert len(findings) == 1
    assert "6.0 nm apart in x" in findings[0] and "centroid broken" in findings[0]


def test_gate_area_weighs_the_centroid():
    # A gate twice as wide pulls its group's centroid twice as hard. The in group's plain mean would
    # sit at 2500 nm, 500 nm from the out group's centroid at (2000, 1500) nm.
    devices = [(box(0, 1000, width=2000), ("vss", "in")), (box(3500, 1000), ("vss", "in")),
               (box(1500, 0), ("vss", "out")), (box(1500, 2000), ("vss", "out"))]
    assert layout.centroid_faults("mirror", devices, 0.001) == []


def test_devices_without_one_shared_source_fail():
    devices = [(box(0, 0), ("a", "b")), (box(1000, 0), ("c", "d"))]
    findings = layout.centroid_faults("cell", devices, 0.001)
    assert findings and "no one source net" in findings[0]
