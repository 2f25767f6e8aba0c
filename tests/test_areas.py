import pytest

from albsizer import FlowError
from albsizer import areas
from albsizer import footprint
from albsizer.spec import read_sizes

from conftest import ROOT, need

HAND = ROOT / "tests" / "cases" / "sizes" / "fc_ota_hand.toml"


@pytest.mark.parametrize("kind, w, l, nf, box", [
    ("nfet", 2.98, 8.0, 1, (8.58, 3.86)), ("pfet", 27.6, 0.8, 4, (5.01, 7.9)), ("pfet", 298.5, 1.0, 30, (39.35, 10.95)),
])
def test_device_box_of_the_generator(kind, w, l, nf, box):
    assert footprint.device_box(kind, w, l, nf) == pytest.approx(box, abs=1e-6)


def test_footprints_follow_the_generator(root):
    need("magic")
    boxes = areas.generator_boxes(read_sizes(HAND), root)
    assert len(boxes) == len(areas.devices(read_sizes(HAND)))
    for name, ((gx, gy), (mx, my)) in boxes.items():
        assert mx * my == pytest.approx(gx * gy, rel=areas.TOLERANCE), name


def test_footprints_without_the_kit_fail(root, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(FlowError, match="PDK_ROOT"):
        areas.generator_boxes(read_sizes(HAND), root)


def test_drawn_area_of_a_missing_gds_or_cell_fails(tmp_path):
    with pytest.raises(FlowError, match="no such GDS"):
        areas.drawn_area(tmp_path / "none.gds", "fc_ota_pair")
    (tmp_path / "garbled.gds").write_bytes(b"not a gds")
    with pytest.raises(FlowError, match="no cell fc_ota_pair"):
        areas.drawn_area(tmp_path / "garbled.gds", "fc_ota_pair")


def test_estimate_adds_up_the_cells():
    sizes = read_sizes(HAND)
    assert footprint.area(sizes) == pytest.approx(footprint.ROUTING_FACTOR * sum(footprint.cell_areas(sizes).values()))
