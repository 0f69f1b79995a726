# Quantizer layout pictures
import math
import os
import sys

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import check  # noqa: E402  the layout check's extraction, for net names

# Stipples as 8 rows of 8 bits, so that the look does not hang on
# KLayout's default palette.
STIPPLES = {
    "solid": [0xFF] * 8,
    "dots": [0x80, 0x00, 0x00, 0x00, 0x08, 0x00, 0x00, 0x00],
    "hatch_l": [0x80, 0x40, 0x20, 0x10, 0x08, 0x04, 0x02, 0x01],
    "hatch_r": [0x01, 0x02, 0x04, 0x08, 0x10, 0x20, 0x40, 0x80],
    "hatch_l2": [0x88, 0x44, 0x22, 0x11, 0x88, 0x44, 0x22, 0x11],
    "hatch_r2": [0x11, 0x22, 0x44, 0x88, 0x11, 0x22, 0x44, 0x88],
    "cross": [0x81, 0x42, 0x24, 0x18, 0x18, 0x24, 0x42, 0x81],
    "hollow": [0x00] * 8,
}

# Bottom to top, as KLayout draws a later layer over an earlier one. The
# metals are sparse hatches so that the devices under the spine stay in
# sight; capm sits over met3 so that the capacitors are not lost in their
# bottom plates. Contacts and via cuts, hundreds of small squares, turn
# the whole block grey, so they show in the preamp view only.
# (name, layer, datatype, colour, stipple, whole view, preamp view)
LAYERS = [
    ("nwell", 64, 20, 0x9C9C3C, "dots", True, True),
    ("diff", 65, 20, 0x00A000, "hatch_r2", True, True),
    ("tap", 65, 44, 0x007C7C, "cross", True, True),
    ("poly", 66, 20, 0xE00000, "solid", True, True),
    ("licon", 66, 44, 0x600000, "hollow", False, True),
    ("li1", 67, 20, 0x9040D0, "hatch_l2", True, True),
    ("mcon", 67, 44, 0x404040, "hollow", False, True),
    ("met1", 68, 20, 0x2050FF, "hatch_r", True, True),
    ("via", 68, 44, 0x102880, "hollow", False, True),
    ("met2", 69, 20, 0xE030B0, "hatch_l", True, True),
    ("via2", 69, 44, 0x801060, "hollow", False, True),
    ("met3", 70, 20, 0xFF8C00, "hatch_r", True, True),
    ("capm", 89, 44, 0x7A3A00, "cross", True, True),
    ("via3", 70, 44, 0x804000, "hollow", False, True),
    ("met4", 71, 20, 0x00A8C8, "hatch_l", True, True),
]

# Annotations go on layers of their own in the scratch layout (1000/x is
# outside sky130A's layer map), each drawn in a dark shade of the layer
# it names: black for titles and legend, met3's for the spine columns'
# nets, poly's for the gates, capm's for the capacitors.
NOTE = (1000, 0, 0x000000)
NOTE_MET3 = (1000, 1, 0xA85400)
NOTE_POLY = (1000, 2, 0xA00000)
NOTE_CAPM = (1000, 3, 0x7A3A00)
NOTES = [NOTE, NOTE_MET3, NOTE_POLY, NOTE_CAPM]
# KLayout marks each text's anchor with a pixel in the text's colour, two
# pixels off the glyphs; a one-pixel white dot on a layer drawn last hides
# it.
MASK = (1000, 9, 0xFFFFFF)

# KLayout's stroke font 2 (a sans serif with lower case), scaled with the
# text's size: advance per character in units of the size, measured on
# rendered strings, wide enough not to undercount.
FONT = 2
ADVANCE = {**{c: 0.5 for c in "il1.,:;|!'()[]"}, **{c: 1.55 for c in "mwMW"}}
ADVANCE_UPPER, ADVANCE_OTHER = 1.1, 0.95


def fail(message):
    print(f"picture.py: {message}", file=sys.stderr)
    sys.exit(2)


def read_floorplan(path):
    """Rows of the floorplan: {group: (ring, net, DBox, devices)}."""
    try:
        with open(path, encoding="utf-8") as fh:
            lines = fh.read().splitlines()
    except (OSError, UnicodeDecodeError) as err:
        fail(f"floorplan {path}: cannot read ({err})")
    rows = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        where = f"floorplan {path} line {number}"
        fields = line.split("\t")
        if len(fields) != 8:
            fail(f"{where}: {len(fields)} tab-separated fields, not 8: {line!r}")
        group, ring, net = fields[:3]
        if not group or not ring or not net:
            fail(f"{where}: an empty group, ring or net: {line!r}")
        try:
            x0, y0, x1, y1 = (float(f) for f in fields[3:7])
        except ValueError:
            fail(f"{where}: a ring corner is not a number: {line!r}")
        if not all(math.isfinite(v) for v in (x0, y0, x1, y1)) or x0 >= x1 or y0 >= y1:
            fail(f"{where}: the ring box is empty or inverted: {line!r}")
        if group in rows:
            fail(f"{where}: group {group} given twice")
        devices = [d for d in fields[7].split(",") if d]
        rows[group] = (ring, net, db.DBox(x0, y0, x1, y1), devices)
    return rows


def read_gds(path):
    if not os.path.isfile(path) or not os.access(path, os.R_OK):
        fail(f"GDS {path}: missing or unreadable")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        fail(f"GDS {path}: cannot read ({err})")
    top = layout.cell("quantizer")
    if top is None:
        fail(f"GDS {path}: no cell named quantizer")
    if top.bbox().empty():
        fail(f"GDS {path}: cell quantizer is empty")
    for layer, datatype, _ in NOTES + [MASK]:
        if layout.find_layer(layer, datatype) is not None:
            fail(f"GDS {path}: has shapes on {layer}/{datatype}, the annotation layer")
    return layout, top


class Nets:
    """Net names from the GDS's own labels, through the layout check's
    extraction (layout/check.py): what the spine columns, gates and
    capacitors are tied to."""

    REGIONS = {(70, 20): "met3", (89, 44): "capm"}

    def __init__(self, layout, top):
        self.layout = layout
        self.x = check.extract(None, layout, top)

    def region(self, layer, datatype):
        return self.x[self.REGIONS[layer, datatype]]

    def name(self, layer, datatype, polygon):
        """The net's name at a point inside POLYGON on that layer; the
        labels joined by commas where several meet, "?" where none."""
        point = check.inside_point(db, polygon)
        net = self.x["l2n"].probe_net(self.region(layer, datatype), point)
        if net is None or not net.name:
            return "?"
        return net.name


class Picture:
    """A scratch cell that holds the drawing and its annotations, for an
    image WIDTH x HEIGHT px at SCALE px per um."""

    def __init__(self, layout, content, width, height):
        self.layout = layout
        self.cell = layout.create_cell("picture")
        self.cell.insert(db.CellInstArray(content.cell_index(), db.Trans()))
        self.width = width
        self.height = height
        self.scale = 1.0

    def um(self, px):
        return px / self.scale

    @staticmethod
    def text_px(string, size_px):
        """The width in px of STRING at SIZE_PX, an upper bound."""
        width = 0.0
        for c in string:
            width += ADVANCE.get(c, ADVANCE_UPPER if c.isupper() else ADVANCE_OTHER)
        return width * size_px

    def text(self, string, size_px, x, y, note=NOTE, halign="left", valign="bottom",
             vertical=False):
        h = {"left": db.HAlign.HAlignLeft, "centre": db.HAlign.HAlignCenter,
             "right": db.HAlign.HAlignRight}[halign]
        v = {"bottom": db.VAlign.VAlignBottom, "centre": db.VAlign.VAlignCenter,
             "top": db.VAlign.VAlignTop}[valign]
        trans = db.DTrans(db.DTrans.R90 if vertical else db.DTrans.R0, x, y)
        text = db.DText(string, trans, self.um(size_px), FONT)
        text.halign = h
        text.valign = v
        self.cell.shapes(self.layout.layer(note[0], note[1])).insert(text)
        self.cell.shapes(self.layout.layer(MASK[0], MASK[1])).insert(
            db.DBox(x, y, x, y).enlarged(self.layout.dbu, self.layout.dbu))

    def box(self, x0, y0, x1, y1, note=NOTE, layer=None):
        if layer is None:
            layer = self.layout.layer(note[0], note[1])
        self.cell.shapes(layer).insert(db.DBox(x0, y0, x1, y1))

    def scale_bar(self, x, y, size_px):
        """A bar of a round length up to 160 px, its label above; x, y is
        its bottom-left."""
        length = 1
        for step in (1, 2, 5, 10, 20, 50, 100):
            if step * self.scale <= 160:
                length = step
        thick, tick, notch = self.um(4), self.um(12), self.um(3)
        self.box(x, y, x + length, y + thick)
        self.box(x, y, x + notch, y + tick)
        self.box(x + length - notch, y, x + length, y + tick)
        self.text(f"{length} um", size_px, x + length / 2, y + tick + self.um(5), halign="centre")

    def legend_cell_px(self, entries, size_px):
        return size_px * 2.0 + 10 + max(self.text_px(e[0], size_px) for e in entries)

    def legend(self, entries, x, y_top, size_px, columns):
        """Rows of COLUMNS entries: a swatch drawn on the layer itself, so
        that it shows the layer's own colour and stipple, then its name.
        Returns the bottom edge."""
        row = self.um(size_px * 1.8)
        cell = self.um(self.legend_cell_px(entries, size_px) + 24)
        swatch = self.um(size_px * 2.0)
        y = y_top
        for i, (name, layer, datatype) in enumerate(entries):
            if i % columns == 0:
                y -= row
            x0 = x + (i % columns) * cell
            self.box(x0, y, x0 + swatch, y + self.um(size_px * 1.2),
                     layer=self.layout.layer(layer, datatype))
            self.text(name, size_px, x0 + swatch + self.um(10), y + self.um(size_px * 0.6),
                      valign="centre")
        return y

    def save(self, path, target, layers):
        view = lay.LayoutView()
        for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"),
                           ("text-visible", "true"), ("text-font", str(FONT)),
                           ("apply-text-trans", "true"), ("drawing-workers", "1")):
            view.set_config(key, value)
        index = view.show_layout(self.layout, False)
        view.select_cell(self.cell.cell_index(), index)
        view.max_hier()
        view.clear_layers()
        stipple = {name: view.add_stipple(name, bits, 8) for name, bits in STIPPLES.items()}
        styles = [(n, l, d, c, p) for n, l, d, c, p in layers]
        styles += [(f"note{d}", l, d, c, "solid") for l, d, c in NOTES + [MASK]]
        for name, layer, datatype, colour, pattern in styles:
            props = lay.LayerPropertiesNode()
            props.source = f"{layer}/{datatype}@{index + 1}"
            props.name = name
            props.fill_color = colour
            props.frame_color = colour
            props.dither_pattern = stipple[pattern]
            props.width = 1
            view.insert_layer(view.end_layers(), props)
        try:
            view.save_image_with_options(path, self.width, self.height, 1, 1, 0, target, False)
        except RuntimeError as err:
            print(f"picture.py: cannot write {path} ({err})", file=sys.stderr)
            sys.exit(1)
        print(f"{path}: {self.width} x {self.height} px, {os.path.getsize(path)} bytes")


def present(layout, cell, box, view_column):
    """The LAYERS of one view that hold a shape in BOX (um) of CELL."""
    out = []
    for entry in LAYERS:
        index = layout.find_layer(entry[1], entry[2])
        if not entry[view_column] or index is None:
            continue
        if not cell.begin_shapes_rec_touching(index, box.to_itype(layout.dbu)).at_end():
            out.append(entry[:5])
    return out


def whole(layout, top, floorplan, path):
    """The whole block: title above, each capacitor's top-plate net beside
    it, a bracket and name per group on the right, legend and scale bar
    below."""
    width, height = 700, 1800
    nets = Nets(layout, top)
    block = top.dbbox()
    layers = present(layout, top, block, 5)
    if not layers:
        fail("the GDS has no shape on the layers drawn")
    pic = Picture(layout, top, width, height)
    size, title_size, cap_size, margin = 15, 22, 14, 16
    caps = []
    for polygon in nets.region(89, 44).merged().each():
        caps.append((polygon.bbox().to_dtype(layout.dbu), nets.name(89, 44, polygon)))
    caps.sort(key=lambda c: (c[0].bottom, c[0].left))
    cap_px = max([pic.text_px(n, cap_size) + 8 for _, n in caps] + [0])
    name_px = max(pic.text_px(g, size) for g in floorplan)
    left_px = margin + cap_px
    right_px = cap_px + 14 + 10 + name_px + margin
    legend_cell = pic.legend_cell_px([e[:3] for e in layers], size) + 24
    columns = max(1, int((width - 2 * margin) // legend_cell))
    legend_rows = -(-len(layers) // columns)
    top_px = margin + title_size + 8 + size + 20
    bottom_px = 20 + legend_rows * size * 1.8 + 20 + 50 + margin
    pic.scale = min((width - left_px - right_px) / block.width(),
                    (height - top_px - bottom_px) / block.height())
    # the block and its side labels centred across the image
    slack = width - left_px - right_px - block.width() * pic.scale
    left = block.left - pic.um(left_px + slack / 2)
    upper = block.top + pic.um(top_px)
    target = db.DBox(left, upper - pic.um(height), left + pic.um(width), upper)

    x = target.left + pic.um(margin)
    pic.text("quantizer: whole block", title_size, x, upper - pic.um(margin), valign="top")
    pic.text(f"cell quantizer, {block.width():.2f} x {block.height():.2f} um", size, x,
             upper - pic.um(margin + title_size + 8), valign="top")
    for box, name in caps:
        if box.center().x < block.center().x:
            pic.text(name, cap_size, block.left - pic.um(6), box.center().y, NOTE_CAPM, "right", "centre")
        else:
            pic.text(name, cap_size, block.right + pic.um(6), box.center().y, NOTE_CAPM, "left", "centre")
    x = block.right + pic.um(cap_px + 14)
    for group, (ring, net, box, devices) in sorted(floorplan.items(), key=lambda r: r[1][2].bottom):
        # a bracket over the ring's height, the group's name at its middle
        pic.box(x, box.bottom, x + pic.um(2), box.top)
        pic.box(x - pic.um(6), box.bottom, x, box.bottom + pic.um(2))
        pic.box(x - pic.um(6), box.top - pic.um(2), x, box.top)
        pic.text(group, size, x + pic.um(10), box.center().y, valign="centre")
    y = pic.legend([e[:3] for e in layers], target.left + pic.um(margin),
                   block.bottom - pic.um(20), size, columns)
    pic.scale_bar(target.left + pic.um(margin), y - pic.um(70), size)
    pic.save(path, target, layers)


def gate_rows(nets, window):
    """The gates in WINDOW (the layout check's fingers), as rows from the
    top: each a list of (x centre, net name) from the left."""
    box = window.to_itype(nets.layout.dbu)
    found = sorted((f for f in check.fingers(nets.x) if box.contains(f["box"].center())),
                   key=lambda f: (f["y0"], f["x"]))
    rows = []
    for f in found:
        # rows are gates whose heights overlap
        if rows and f["y0"] < rows[-1][0]:
            rows[-1][0] = max(rows[-1][0], f["y1"])
            rows[-1][1].append((f["x"], f["net"] or "?"))
        else:
            rows.append([f["y1"], [(f["x"], f["net"] or "?")]])
    return [sorted(row) for _, row in reversed(rows)]


def preamp(layout, top, floorplan, path):
    """The g_pre window: title, the spine columns' nets above, each
    gate's net below as a letter, legend and scale bar on the right."""
    width, height = 1200, 900
    ring, ring_net, ring_box, devices = floorplan["g_pre"]
    window = ring_box.enlarged(1.0, 1.0)
    if not window.overlaps(top.dbbox()):
        fail(f"g_pre's ring box {ring_box} lies outside the layout's {top.dbbox()}")
    nets = Nets(layout, top)
    layers = present(layout, top, window, 6)
    if not layers:
        fail(f"the GDS has no shape on the layers drawn in g_pre's window {window}")
    clipped = layout.clip(top, window)
    pic = Picture(layout, clipped, width, height)
    size, title_size, label_size, margin = 16, 22, 14, 20

    columns = []
    met3 = nets.region(70, 20).merged() & db.Region(window.to_itype(layout.dbu))
    for polygon in met3.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        if box.height() > 4 * box.width():
            columns.append((box.center().x, nets.name(70, 20, polygon)))
    columns.sort()
    rows = gate_rows(nets, window)
    # letters for the gates' nets: D for the ring's own net (the dummies
    # are tied to it), then A, B, C, E, ... in the nets' order
    gate_nets = sorted({n for row in rows for _, n in row} - {ring_net, "?"})
    marks = [c for c in "ABCEFGHJKLMNPQRSTUVWXYZ"] + [str(i) for i in range(1, 100)]
    letter = dict(zip(gate_nets, marks))
    letter[ring_net] = "D"
    letter["?"] = "?"
    key = [f"{letter[n]}: gate on {n}" for n in gate_nets]
    if any(n == ring_net for row in rows for _, n in row):
        key.append(f"D: gate on {ring_net}, the ring's net (dummy)")
    if any(n == "?" for row in rows for _, n in row):
        key.append("?: gate on a net without a label")

    column_px = max([pic.text_px(n, label_size) for _, n in columns] + [0]) + 10
    legend_px = pic.legend_cell_px([e[:3] for e in layers], size)
    top_px = margin + title_size + 16 + column_px
    bottom_px = 10 + len(rows) * size * 1.8 + (size * 1.8 if key else 0) + margin
    pic.scale = min((width - 2 * margin - 30 - legend_px) / window.width(),
                    (height - top_px - bottom_px) / window.height())
    left = window.left - pic.um(margin)
    upper = window.top + pic.um(top_px)
    target = db.DBox(left, upper - pic.um(height), left + pic.um(width), upper)

    title = f"quantizer: g_pre, {ring} ring on {ring_net}"
    if devices:
        title += ": " + ", ".join(devices)
    # a long device list takes a smaller title, not a clipped one
    title_size = min(title_size, (width - 2 * margin) / (pic.text_px(title, 1.0)))
    pic.text(title, title_size, left + pic.um(margin), upper - pic.um(margin), valign="top")
    for x, name in columns:
        pic.text(name, label_size, x, window.top + pic.um(6), NOTE_MET3, "left", "centre",
                 vertical=True)
    y = window.bottom - pic.um(10)
    for i, row in enumerate(rows):
        y -= pic.um(size * 1.8)
        what = ("upper row" if i == 0 else "lower row") if len(rows) == 2 else f"row {i + 1}"
        pic.text(what, size, row[0][0] - pic.um(size * 1.2), y, halign="right")
        for x, name in row:
            pic.text(letter[name], size, x, y, NOTE_POLY, "centre", "bottom")
    if key:
        y -= pic.um(size * 1.8)
        pic.text("   ".join(key), size, window.left, y, NOTE_POLY)
    legend_x = window.right + pic.um(30)
    bottom = pic.legend([e[:3] for e in layers], legend_x, window.top, size, 1)
    pic.scale_bar(legend_x, bottom - pic.um(70), size)
    pic.save(path, target, layers)


def main(argv):
    if len(argv) != 4:
        print("usage: picture.py GDS FLOORPLAN OUTDIR", file=sys.stderr)
        sys.exit(2)
    gds, floorplan_path, outdir = argv[1:]
    floorplan = read_floorplan(floorplan_path)
    if "g_pre" not in floorplan:
        fail(f"floorplan {floorplan_path}: no g_pre row")
    os.makedirs(outdir, exist_ok=True)
    # a layout shown in a LayoutView belongs to the view and goes with it,
    # so each picture reads a scratch copy of its own; the preamp first, as
    # its checks on the g_pre window are the ones that can still fail
    preamp(*read_gds(gds), floorplan, os.path.join(outdir, "quantizer_preamp.png"))
    whole(*read_gds(gds), floorplan, os.path.join(outdir, "quantizer_layout.png"))


if __name__ == "__main__":
    main(sys.argv)
