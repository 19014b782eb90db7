"""The channel's blocks placed in one pixel, their wires estimated and drawn: floorplan.py [PNG [FLOW_REPORT]]."""

import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PIXEL = 55.0
LAYOUT = ROOT / "build" / "layout"
PIXEL_CFG_REPORT = ROOT / "build" / "flow" / "pixel_cfg" / "orfs" / "logs" / "sky130hd" / "pixel_cfg" / "base" / "6_report.json"

# Placement order and turn of each block. Each goes to the lowest, then leftmost, free spot
# inside the pixel's width. range_bias stands on its side beside trim_dac, because the two
# are 58.9 um wide side by side and 55.9 um tall stacked.
ORDER = (("trim_dac", False), ("range_bias", True), ("steer", False), ("disc", False),
         ("out_stage", False), ("pixel_cfg", False))

# pixel_cfg is a block of standard-cell rows, so its shape is the floor plan's to choose. Its
# height is tried from 5 to 30 um, and the one that overflows least, then stands lowest, is kept.
FLOW_HEIGHTS = [5.0 + 0.1 * step for step in range(251)]

# Wires between blocks, each drawn on metal2 at its minimum width of 0.14 um. The kit's
# extraction rules give 17.5 aF/um2 to substrate and 37.76 aF/um along each edge, so a lone
# wire carries 78 aF/um; coupling to its neighbours is not counted.
WIRE_AF_PER_UM = 17.5 * 0.14 + 2 * 37.76
NETS = {
    "VBP": ("range_bias", "trim_dac"),
    "ITRIM": ("trim_dac", "steer"),
    "X": ("steer", "disc", "out_stage"),
    "Y": ("steer", "disc"),
    "VBN": ("disc", "out_stage"),
    "D": ("pixel_cfg", "trim_dac"),
    "SIGN": ("pixel_cfg", "steer"),
    "TEST": ("pixel_cfg", "steer"),
}


# the shared test line runs along the pixel's edges, so TLINE's own stub reaches the nearest one
LINE_BLOCK = "steer"


class FloorplanError(RuntimeError):
    pass


def lef_size(path):
    """Width and height of the macro in a LEF abstract, in um."""
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", Path(path).read_text(), re.M)
    if not match:
        raise FloorplanError(f"{path} gives no SIZE")
    return float(match.group(1)), float(match.group(2))


def flow_area(path):
    """Standard-cell area of a block from its flow's final report, in um2."""
    try:
        area = float(json.loads(Path(path).read_text())["finish__design__instance__area"])
    except (OSError, ValueError, KeyError) as error:
        raise FloorplanError(f"no cell area in {path} ({error})")
    if area <= 0:
        raise FloorplanError(f"cell area {area} in {path}")
    return area


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def place(sizes, order=ORDER, width=PIXEL):
    """Bottom-left placement: each block at the lowest, then leftmost, spot where it fits.

    Candidate spots pair the left edge or any placed block's right edge with the bottom or any
    placed block's top. A block may rise past the pixel's top, which counts as overflow.
    """
    placed = {}
    for name, turned in order:
        block_width, block_height = sizes[name][::-1] if turned else sizes[name]
        if block_width > width + 1e-9:
            raise FloorplanError(f"{name} is {block_width:.2f} um wide, more than the pixel's {width} um")
        spots = [(x, y) for x in [0.0] + [box[2] for box in placed.values()]
                 for y in [0.0] + [box[3] for box in placed.values()]]
        fits = []
        for x, y in spots:
            box = (x, y, x + block_width, y + block_height)
            if box[2] <= width + 1e-9 and not any(overlaps(box, other) for other in placed.values()):
                fits.append(box)
        placed[name] = min(fits, key=lambda box: (box[1], box[0]))
    return placed


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def wire_length(boxes, blocks):
    """Half the perimeter of the box around the blocks' centres, in um."""
    points = [centre(boxes[name]) for name in blocks]
    xs, ys = zip(*points)
    return (max(xs) - min(xs)) + (max(ys) - min(ys))


def edge_length(boxes, block, pixel=PIXEL):
    """Distance from a block's centre to the nearest edge of the pixel, in um."""
    x, y = centre(boxes[block])
    return min(x, y, pixel - x, pixel - y)


def wires(boxes):
    """Each wire between blocks and the line's stub, as length in um."""
    lengths = {net: wire_length(boxes, blocks) for net, blocks in NETS.items()}
    lengths["TLINE"] = edge_length(boxes, LINE_BLOCK)
    return lengths


def summary(boxes, pixel=PIXEL):
    outline = sum((box[2] - box[0]) * (box[3] - box[1]) for box in boxes.values())
    outside = sum((box[2] - box[0]) * max(0.0, box[3] - max(box[1], pixel)) for box in boxes.values())
    top = max(box[3] for box in boxes.values())
    return {"outline_um2": outline, "free_um2": pixel * pixel - outline, "overflow_um2": outside,
            "height_um": top}


def drawn_sizes(layout=LAYOUT):
    return {name: lef_size(Path(layout) / f"{name}.lef") for name, _ in ORDER if name != "pixel_cfg"}


def place_with_flow_block(sizes, area, name="pixel_cfg", heights=FLOW_HEIGHTS):
    """Placement with the flow block shaped to `area` at the height that overflows least."""
    best = None
    for height in heights:
        if area / height > PIXEL:
            continue
        boxes = place({**sizes, name: (area / height, height)})
        figures = summary(boxes)
        score = (round(figures["overflow_um2"], 6), figures["height_um"])
        if best is None or score < best[0]:
            best = (score, boxes)
    return best[1]


def draw(boxes, png, pixel=PIXEL):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    figure, axis = plt.subplots(figsize=(4.2, 4.2), dpi=100)
    axis.add_patch(Rectangle((0, 0), pixel, pixel, fill=False, linewidth=1.2, linestyle="--"))
    for name, box in boxes.items():
        axis.add_patch(Rectangle(box[:2], box[2] - box[0], box[3] - box[1], alpha=0.35, edgecolor="black"))
        axis.text(*centre(box), name, ha="center", va="center", fontsize=7)
    top = max(pixel, max(box[3] for box in boxes.values()))
    axis.set_xlim(-1, pixel + 1)
    axis.set_ylim(-1, top + 1)
    axis.set_aspect("equal")
    axis.set_xlabel("um")
    axis.set_title(f"blocks in one {pixel:g} um pixel", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)


def main(argv):
    report = argv[1] if len(argv) > 1 else PIXEL_CFG_REPORT
    boxes = place_with_flow_block(drawn_sizes(), flow_area(report))
    for name, box in boxes.items():
        print(f"{name:10s} at ({box[0]:5.2f}, {box[1]:5.2f}) um, {box[2] - box[0]:5.2f} x {box[3] - box[1]:5.2f} um")
    for net, length in wires(boxes).items():
        print(f"wire {net:5s} {length:5.1f} um, {length * WIRE_AF_PER_UM / 1e3:4.2f} fF")
    for key, value in summary(boxes).items():
        print(f"{key} = {value:.1f}")
    if argv:
        draw(boxes, argv[0])


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FloorplanError as error:
        sys.exit(f"floorplan: {error}")
