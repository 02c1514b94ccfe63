"""Render a drawn cell's GDS to a small PNG for the documents, with its device groups named, its
ports labelled and a scale bar."""

import argparse

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype, colour
LAYERS = [
    (64, 20, 0x80a0ff),   # nwell
    (65, 20, 0x40c040),   # diffusion
    (66, 20, 0xff4040),   # poly
    (67, 20, 0x909090),   # local interconnect
    (68, 20, 0x3050ff),   # metal1
    (69, 20, 0xd040d0),   # metal2
    (70, 20, 0x20b0b0),   # metal3
    (89, 44, 0xff9020),   # mim
    (71, 20, 0xc0a000),   # metal4
]
STIPPLES = {(89, 44): 9, (71, 20): 3}   # cross-hatched MIM, dotted metal4; the rest lightly hatched
PORT_TEXT = (68, 5)       # Magic writes metal1 labels only on the port pads

# Overlay layers, numbered clear of the kit's. Layers inserted later are drawn on top.
BACKING = (1000, 0)
FRAME = (1001, 0)
LEADER = (1002, 0)
MARK = (1003, 0)
TEXT = (1004, 0)
OVERLAY = [
    (BACKING, 0xffffff),
    (FRAME, 0x202020),
    (LEADER, 0x606060),
    (MARK, 0x000000),
    (TEXT, 0x000000),
]

# SIZES (pixels)
TEXT_HEIGHT = 12          # capitals
GAP = 6
FRAME_WIDTH = 2
LEADER_WIDTH = 1
MARK_SIZE = 5
SCALE_BAR_UM = 20

FONT = db.TextGenerator.default_generator()
CAP_HEIGHT = 0.7          # capitals over the line of KLayout's own font


def text_width(string, height):
    """Width of a label whose capitals stand height high, in the same unit."""
    return FONT.text(string, 0.001, height / CAP_HEIGHT).bbox().width() * 0.001


def read_groups(path):
    groups = []
    with open(path) as lines:
        for number, line in enumerate(lines, 1):
            fields = line.rstrip("\n").split("\t")
            if len(fields) != 5 or not fields[4]:
                raise SystemExit(f"{path}:{number}: expected x1, y1, x2, y2 and a name")
            x1, y1, x2, y2 = (float(value) for value in fields[:4])
            groups.append((fields[4], db.DBox(x1, y1, x2, y2)))
    if not groups:
        raise SystemExit(f"{path}: no groups")
    return groups


def read_ports(layout, top):
    layer = layout.find_layer(*PORT_TEXT)
    ports = []
    if layer is not None:
        for shape in top.shapes(layer).each(db.Shapes.STexts):
            text = shape.dtext
            ports.append((text.string, db.DPoint(text.x, text.y)))
    if not ports:
        raise SystemExit("no port labels in the GDS")
    return ports


class Overlay:
    """Shapes of the annotation layers in the top cell, sized in pixels at a fixed scale."""

    def __init__(self, layout, cell, scale):
        self.cell = cell
        self.dbu = layout.dbu
        self.scale = scale
        self.layers = {key: layout.layer(*key) for key, _ in OVERLAY}
        self.top = None
        self.bottom = None

    def um(self, pixels):
        return pixels * self.scale

    def box(self, key, box):
        self.cell.shapes(self.layers[key]).insert(box)

    def line(self, points):
        path = db.DPath([db.DPoint(x, y) for x, y in points], self.um(LEADER_WIDTH))
        self.cell.shapes(self.layers[LEADER]).insert(path)

    def frame(self, box, outset):
        box = box.enlarged(self.um(outset), self.um(outset))
        width = self.um(FRAME_WIDTH)
        for edge in (
            db.DBox(box.left, box.bottom, box.left + width, box.top),
            db.DBox(box.right - width, box.bottom, box.right, box.top),
            db.DBox(box.left, box.bottom, box.right, box.bottom + width),
            db.DBox(box.left, box.top - width, box.right, box.top),
        ):
            self.box(FRAME, edge)

    def text(self, string, x, y, across="left", up="bottom", backing=False):
        """A label whose left, centre or right end and baseline or middle sit on (x, y)."""
        height = self.um(TEXT_HEIGHT)
        width = text_width(string, height)
        left = x - {"left": 0, "centre": 0.5, "right": 1}[across] * width
        base = y - {"bottom": 0, "centre": 0.5}[up] * height
        glyphs = FONT.text(string, self.dbu, height / CAP_HEIGHT)
        self.cell.shapes(self.layers[TEXT]).insert(glyphs.moved(round(left / self.dbu), round(base / self.dbu)))
        pad = self.um(GAP / 2)
        if backing:
            self.box(BACKING, db.DBox(left - pad, base - pad, left + width + pad, base + height + pad))
        top, bottom = base + height + pad, base - height / 2 - pad
        self.top = top if self.top is None else max(self.top, top)
        self.bottom = bottom if self.bottom is None else min(self.bottom, bottom)


# PORT LABELS
# Labels stack beside the cell in the order of their pads, pushed apart only as far as they must be.
def stack(wanted, pitch):
    clusters = []
    for index in sorted(range(len(wanted)), key=lambda i: -wanted[i]):
        clusters.append([index])
        while len(clusters) > 1:
            upper, lower = clusters[-2], clusters[-1]
            if first(upper, wanted, pitch) - len(upper) * pitch >= first(lower, wanted, pitch):
                break
            clusters[-2:] = [upper + lower]
    placed = [0.0] * len(wanted)
    for cluster in clusters:
        top = first(cluster, wanted, pitch)
        for rank, index in enumerate(cluster):
            placed[index] = top - rank * pitch
    return placed


def first(cluster, wanted, pitch):
    """Height of a cluster's first label when the cluster is centred on the mean of its wishes."""
    mean = sum(wanted[i] for i in cluster) / len(cluster)
    return mean + (len(cluster) - 1) * pitch / 2


def draw_ports(overlay, ports, cell_box, side):
    pitch = overlay.um(TEXT_HEIGHT + GAP)
    heights = stack([pad.y for _, pad in ports], pitch)
    edge = cell_box.left - overlay.um(GAP) if side < 0 else cell_box.right + overlay.um(GAP)
    end = edge + side * overlay.um(2 * GAP)
    half = overlay.um(MARK_SIZE / 2)
    for (name, pad), y in zip(ports, heights):
        overlay.text(name, end + side * overlay.um(GAP / 2), y, across="right" if side < 0 else "left", up="centre")
        overlay.line([(end, y), (edge, y), (pad.x, pad.y)])
        overlay.box(MARK, db.DBox(pad.x - half, pad.y - half, pad.x + half, pad.y + half))


# GROUP LABELS
# A label sits inside a box that can hold it, otherwise in a band above or below the cell, on the
# lowest tier where neither it nor its leader crosses another label.
def clear_anchors(name, box, groups, cell_box, above, inset):
    """Where a leader from the box to the band crosses no other box, nearest the box's centre
    first, and the leader's length."""
    low, high = box.left + inset, box.right - inset
    if high <= low:
        low = high = box.center().x
    steps = 40
    candidates = sorted((low + (high - low) * k / steps for k in range(steps + 1)),
                        key=lambda x: abs(x - box.center().x))
    y1, y2 = (box.top, cell_box.top) if above else (cell_box.bottom, box.bottom)
    others = [other for other_name, other in groups
              if not (other_name == name and other == box) and not box.inside(other) and not other.inside(box)]
    clear = [x for x in candidates
             if not any(other.left < x < other.right and other.bottom < y2 and other.top > y1 for other in others)]
    return clear, y2 - y1


def clashes(left, right, anchor, tier, placed, gap):
    gap *= 3
    for other in placed:
        if other["tier"] == tier and left < other["right"] + gap and other["left"] < right + gap:
            return True
        if other["tier"] > tier and left - gap < other["anchor"] < right + gap:
            return True
        if other["tier"] < tier and other["left"] - gap < anchor < other["right"] + gap:
            return True
    return False


def place_tiers(labels, height, gap, tiers=6):
    placed = []
    for label in sorted(labels, key=lambda item: item["anchors"][0]):
        width = text_width(label["name"], height)
        spot = None
        for tier in range(tiers):
            for anchor in label["anchors"]:
                left = min(max(anchor - width / 2, label["min"]), label["max"] - width)
                if not clashes(left, left + width, anchor, tier, placed, gap):
                    spot = (tier, anchor, left)
                    break
            if spot:
                break
        if spot is None:
            anchor = label["anchors"][0]
            tier = 1 + max(other["tier"] for other in placed)
            spot = (tier, anchor, min(max(anchor - width / 2, label["min"]), label["max"] - width))
        tier, anchor, left = spot
        placed.append(dict(label, anchor=anchor, left=left, right=left + width, tier=tier))
    return placed


def draw_groups(overlay, groups, cell_box, world_left, world_right):
    height = overlay.um(TEXT_HEIGHT)
    gap = overlay.um(GAP)
    bands = {True: [], False: []}
    for name, box in groups:
        outset = FRAME_WIDTH * sum(1 for _, other in groups if other != box and other.inside(box))
        overlay.frame(box, outset)
        if box.height() >= 3 * height and box.width() >= text_width(name, height) + 3 * gap:
            overlay.text(name, box.center().x, box.center().y, across="centre", up="centre", backing=True)
            continue
        choices = []
        for above in (True, False):
            anchors, length = clear_anchors(name, box, groups, cell_box, above, gap)
            if anchors:
                choices.append((length, not above, anchors, above))
        if not choices:
            choices.append((0.0, False, [box.center().x], True))
        _, _, anchors, above = min(choices, key=lambda choice: choice[:2])
        bands[above].append(dict(name=name, box=box, anchors=anchors, min=world_left, max=world_right))

    for above, labels in bands.items():
        for label in place_tiers(labels, height, gap):
            step = label["tier"] * (height + 1.5 * gap)
            if above:
                base = cell_box.top + 1.5 * gap + step
                overlay.line([(label["anchor"], label["box"].top), (label["anchor"], base - gap / 2)])
            else:
                base = cell_box.bottom - 1.5 * gap - step - height
                overlay.line([(label["anchor"], label["box"].bottom), (label["anchor"], base + height + gap / 2)])
            overlay.text(label["name"], label["left"], base)


def draw_scale_bar(overlay, left, top):
    thick = overlay.um(MARK_SIZE)
    overlay.box(MARK, db.DBox(left, top - thick, left + SCALE_BAR_UM, top))
    overlay.text(f"{SCALE_BAR_UM} um", left + SCALE_BAR_UM + overlay.um(GAP), top - thick / 2, up="centre")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("groups", help="group boxes written by the cell's layout script")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1800)
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    cell_box = top.dbbox()
    ports = read_ports(layout, top)
    groups = read_groups(args.groups)

    # SCALE
    middle = cell_box.center().x
    sides = {-1: [port for port in ports if port[1].x < middle], 1: [port for port in ports if port[1].x >= middle]}
    margins = {side: 5 * GAP + max((text_width(name, TEXT_HEIGHT) for name, _ in sides[side]), default=0)
               for side in sides}
    scale = cell_box.width() / (args.width - margins[-1] - margins[1])
    world_left = cell_box.left - margins[-1] * scale
    world_right = cell_box.right + margins[1] * scale

    # ANNOTATIONS
    overlay = Overlay(layout, top, scale)
    draw_groups(overlay, groups, cell_box, world_left, world_right)
    for side, side_ports in sides.items():
        if side_ports:
            draw_ports(overlay, side_ports, cell_box, side)
    bar_top = min(cell_box.bottom, overlay.bottom) - overlay.um(2 * GAP)
    draw_scale_bar(overlay, cell_box.left, bar_top)
    world = db.DBox(world_left, overlay.bottom - overlay.um(GAP), world_right,
                    max(cell_box.top, overlay.top) + overlay.um(GAP))

    # RENDERING
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour in LAYERS + [(*key, colour) for key, colour in OVERLAY]:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if (layer, datatype) in dict(OVERLAY) else STIPPLES.get((layer, datatype), 1)
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_box(world)
    view.save_image(args.png, args.width, round(world.height() / scale))


if __name__ == "__main__":
    main()
