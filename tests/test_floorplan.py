import json

import pytest

from tools import floorplan

SIZES = {"trim_dac": (32.12, 34.54), "range_bias": (26.74, 21.35), "steer": (9.0, 8.0),
         "disc": (20.0, 19.0), "out_stage": (17.0, 19.0), "pixel_cfg": (22.0, 14.0)}


def test_no_two_blocks_overlap_and_all_lie_within_the_width():
    boxes = floorplan.place(SIZES)
    names = list(boxes)
    for index, name in enumerate(names):
        assert 0 <= boxes[name][0] and boxes[name][2] <= floorplan.PIXEL + 1e-9
        for other in names[index + 1:]:
            assert not floorplan.overlaps(boxes[name], boxes[other])


def test_range_bias_stands_on_its_side_beside_trim_dac():
    boxes = floorplan.place(SIZES)
    assert boxes["range_bias"] == pytest.approx((32.12, 0.0, 32.12 + 21.35, 26.74))


def test_a_block_past_the_top_counts_as_overflow():
    boxes = {"a": (0.0, 0.0, 55.0, 50.0), "b": (0.0, 50.0, 10.0, 60.0)}
    figures = floorplan.summary(boxes)
    assert figures["overflow_um2"] == pytest.approx(50.0)
    assert figures["outline_um2"] == pytest.approx(2850.0)
    assert figures["height_um"] == pytest.approx(60.0)


def test_a_block_wider_than_the_pixel_fails():
    with pytest.raises(floorplan.FloorplanError):
        floorplan.place({"wide": (56.0, 1.0)}, order=(("wide", False),))


def test_wire_length_is_half_the_perimeter_around_the_centres():
    boxes = {"a": (0, 0, 2, 2), "b": (10, 0, 12, 2), "c": (0, 6, 2, 8)}
    assert floorplan.wire_length(boxes, ("a", "b", "c")) == pytest.approx(16.0)


def test_sizes_come_from_the_lef_and_the_flow(tmp_path):
    for name, (width, height) in SIZES.items():
        if name != "pixel_cfg":
            (tmp_path / f"{name}.lef").write_text(f"MACRO {name}\n  SIZE {width} BY {height} ;\nEND {name}\n")
    report = tmp_path / "6_report.json"
    report.write_text(json.dumps({"finish__design__instance__area": 308.0}))
    assert floorplan.drawn_sizes(tmp_path)["disc"] == (20.0, 19.0)
    assert floorplan.flow_area(report) == 308.0


def test_the_flow_block_takes_the_shape_that_fits():
    sizes = {name: size for name, size in SIZES.items() if name != "pixel_cfg"}
    sizes["out_stage"] = (29.35, 10.69)
    boxes = floorplan.place_with_flow_block(sizes, 300.0)
    box = boxes["pixel_cfg"]
    assert (box[2] - box[0]) * (box[3] - box[1]) == pytest.approx(300.0)
    assert floorplan.summary(boxes)["overflow_um2"] == 0


def test_a_missing_size_or_area_fails(tmp_path):
    (tmp_path / "x.lef").write_text("MACRO x\nEND x\n")
    with pytest.raises(floorplan.FloorplanError):
        floorplan.lef_size(tmp_path / "x.lef")
    with pytest.raises(floorplan.FloorplanError):
        floorplan.flow_area(tmp_path / "none.json")


def test_the_line_stub_reaches_the_nearest_pixel_edge():
    boxes = {"steer": (40.0, 10.0, 50.0, 20.0)}
    assert floorplan.edge_length(boxes, "steer") == pytest.approx(10.0)
