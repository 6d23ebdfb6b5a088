# Predriver layout

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from saptx import spiral  # noqa: E402

PORTS = ("inp", "inn", "outp", "outn", "bias", "vcc", "vss")

# GDS layer and datatype
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "MIM": (36, 0),
}
TEXT_DATATYPE = 25
PIN_DATATYPE = 2
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

# cut size, cut space, enclosure below and above
CUTS = {
    "Via1": (0.19, 0.29, 0.06, 0.06),
    "Via2": (0.19, 0.29, 0.06, 0.06),
    "Via3": (0.19, 0.29, 0.06, 0.06),
    "Via4": (0.19, 0.29, 0.06, 0.06),
    "TopVia1": (0.42, 0.42, 0.1, 0.42),
    "TopVia2": (spiral.VIA_SIZE_UM, spiral.VIA_SPACE_UM, spiral.VIA_ENCLOSURE_UM,
                spiral.VIA_ENCLOSURE_UM),
}
# pads of Metal2 to Metal5 are 0.4 um square at least, for the 0.144 um2 minimum area
MIN_WIDTH = {"Metal1": 0.31, "Metal2": 0.4, "Metal3": 0.4, "Metal4": 0.4, "Metal5": 0.4,
             "TopMetal1": 1.64, "TopMetal2": 2.0}

GRID = 0.005
SPIRAL_DESIGN = ROOT / "blocks" / "spiral_pd.toml"
OUTPUT = ROOT / "build" / "gds" / "predriver.gds"

# spiral terminals sit on the vcc rail, 8 um either side of the centre line
SPIRAL_X = 8.0


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(left, bottom, right, top):
    return tuple(snap(value) for value in (min(left, right), min(bottom, top),
                                           max(left, right), max(bottom, top)))


def spiral_shapes(design):
    """Rectangles of the spiral cell as (layer, box), taken from saptx.spiral's conductor."""
    wire = spiral.check_conductor(spiral.conductor(design.spiral))
    shapes = [(segment.layer, box(*segment.rectangle())) for segment in wire.segments]
    half = spiral.VIA_SIZE_UM / 2
    shapes += [("TopVia2", box(x - half, y - half, x + half, y + half)) for x, y in wire.vias]
    return shapes, wire.terminals


def spiral_pins(design):
    """Pin squares at the two terminals: p on TopMetal2, n on the TopMetal1 underpass."""
    wire = spiral.conductor(design.spiral)
    half = wire.segments[0].width / 2
    pins = {}
    for name, layer in (("p", wire.segments[0].layer), ("n", wire.segments[-1].layer)):
        x, y = wire.terminals[name]
        pins[name] = (layer, box(x, y - half, x + 2 * half, y + half))
    return pins


def cut_array(left, bottom, right, top, size, space):
    """Centred cuts that fit in the box."""
    pitch = size + space
    columns = max(1, int((right - left - size) // pitch) + 1)
    rows = max(1, int((top - bottom - size) // pitch) + 1)
    x0 = (left + right) / 2 - (columns - 1) * pitch / 2
    y0 = (bottom + top) / 2 - (rows - 1) * pitch / 2
    return [box(x0 + i * pitch - size / 2, y0 + j * pitch - size / 2,
                x0 + i * pitch + size / 2, y0 + j * pitch + size / 2)
            for i in range(columns) for j in range(rows)]


def stack_shapes(x, y, lower, upper, width=None, height=None):
    """Metal pads and cuts from metal lower to metal upper, centred on (x, y)."""
    low, high = METALS.index(lower), METALS.index(upper)
    shapes = []
    for level in range(low, high):
        cut = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")[level]
        size, space, below, above = CUTS[cut]
        cut_width = max(width or 0, size)
        cut_height = max(height or 0, size)
        if cut in ("TopVia1", "TopVia2"):
            cut_width = cut_height = size
        cuts = cut_array(x - cut_width / 2, y - cut_height / 2, x + cut_width / 2,
                         y + cut_height / 2, size, space)
        left = min(c[0] for c in cuts)
        bottom = min(c[1] for c in cuts)
        right = max(c[2] for c in cuts)
        top = max(c[3] for c in cuts)
        shapes += [(cut, c) for c in cuts]
        for metal, margin in ((METALS[level], below), (METALS[level + 1], above)):
            grow_x = max(margin, (MIN_WIDTH[metal] - (right - left)) / 2)
            grow_y = max(margin, (MIN_WIDTH[metal] - (top - bottom)) / 2)
            shapes.append((metal, box(left - grow_x, bottom - grow_y, right + grow_x,
                                      top + grow_y)))
    return shapes


def kit():
    """klayout.db with the kit's PCell library loaded."""
    import klayout.db as db

    tech = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    sys.path += [str(tech), str(tech / "pycell4klayout-api" / "source" / "python")]
    import sg13g2_pycell_lib  # noqa: F401
    return db


def render(gds, png, width=1100, height=960):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
                              / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(argv):
    if argv[:1] == ["--png"] and len(argv) == 2:
        render(OUTPUT, argv[1])
        print(f"wrote {argv[1]}")
        return 0
    if argv:
        print("usage: predriver.py [--png OUTPUT.png]", file=sys.stderr)
        return 2

    builder = Builder(kit())
    builder.draw()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    builder.layout.write(str(OUTPUT))
    print(f"wrote {OUTPUT.relative_to(ROOT)}: {len(builder.labels)} ports, "
          f"{len(builder.net_labels) - len(builder.labels)} inner nets labelled")
    return 0


class Builder:
    def __init__(self, db):
        self.db = db
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("predriver")
        self.design = spiral.read_design(SPIRAL_DESIGN)
        self.labels = {}
        self.net_labels = {}

    def layer(self, name, datatype=None):
        number, kind = LAYERS[name]
        return self.layout.layer(number, kind if datatype is None else datatype)

    def rect(self, layer, left, bottom, right, top, cell=None):
        cell = cell or self.top
        cell.shapes(self.layer(layer)).insert(self.db.DBox(*box(left, bottom, right, top)))

    def shapes(self, shapes, cell=None):
        for layer, rectangle in shapes:
            self.rect(layer, *rectangle, cell=cell)

    def stack(self, x, y, lower, upper, width=None, height=None):
        self.shapes(stack_shapes(x, y, lower, upper, width, height))

    def label(self, name, layer, x, y, size=1.0):
        """Port: pin square and text on the pin layer, and the same text on the text layer."""
        half = size / 2
        self.top.shapes(self.layer(layer, PIN_DATATYPE)).insert(
            self.db.DBox(*box(x - half, y - half, x + half, y + half)))
        self.top.shapes(self.layer(layer, PIN_DATATYPE)).insert(
            self.db.DText(name, self.db.DTrans(snap(x), snap(y))))
        self.net_label(name, layer, x, y)
        self.labels[name] = (layer, (snap(x), snap(y)))

    def net_label(self, name, layer, x, y):
        """Name of an inner net, so that extractions and probes use the schematic's names."""
        self.top.shapes(self.layer(layer, TEXT_DATATYPE)).insert(
            self.db.DText(name, self.db.DTrans(snap(x), snap(y))))
        self.net_labels[name] = (layer, (snap(x), snap(y)))

    # kit devices

    def pcell(self, name, params, x, y, rotation=0, mirror=False):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        trans = self.db.DTrans(rotation // 90, mirror, x, y)
        self.top.insert(self.db.DCellInstArray(cell.cell_index(), trans))
        return Device(self, cell, trans)

    # spiral cell

    def spiral_cell(self):
        cell = self.layout.create_cell("spiral_pd")
        shapes, _ = spiral_shapes(self.design)
        self.shapes(shapes, cell)

        for name, (layer, rectangle) in spiral_pins(self.design).items():
            pin = self.layer(layer, PIN_DATATYPE)
            cell.shapes(pin).insert(self.db.DBox(*rectangle))
            x, y = (rectangle[0] + rectangle[2]) / 2, (rectangle[1] + rectangle[3]) / 2
            cell.shapes(pin).insert(self.db.DText(name, self.db.DTrans(snap(x), snap(y))))
        return cell

    def draw(self):
        db = self.db
        coil = self.spiral_cell()

        # spirals, terminals down on the vcc rail
        # R90 turns the feed upwards, and M45 mirrors it for the n side.
        self.top.insert(db.DCellInstArray(coil.cell_index(), db.DTrans(1, False, -SPIRAL_X, 0)))
        self.top.insert(db.DCellInstArray(coil.cell_index(), db.DTrans(1, True, SPIRAL_X, 0)))
        feed = self.design.spiral.width * 1e6

        # vcc rail on TopMetal2
        half_width = 56.5
        self.rect("TopMetal2", -half_width, -4.0, half_width, 0.0)
        for side in (-1, 1):
            self.rect("TopMetal2", side * SPIRAL_X - feed / 2, -1.0, side * SPIRAL_X + feed / 2, 1.0)
        self.label("vcc", "TopMetal2", -half_width + 2.0, -2.0)

        # tail sink and the shared gate line
        mos_bottom, mos_top = -55.0, -47.0
        finger = 1.38
        mos = {}
        tail_fingers, shift_fingers, follower_fingers = 16, 2, 28
        tail_width = tail_fingers * finger + 0.3
        shift_width = shift_fingers * finger + 0.3
        follower_width = follower_fingers * finger + 0.3
        gap = 1.5
        mos["t"] = self.nmos(tail_fingers, -tail_width / 2, mos_bottom)
        for side, suffix in ((-1, "p"), (1, "n")):
            inner = tail_width / 2 + gap
            shift_x = inner if side > 0 else -inner - shift_width
            outer = inner + shift_width + gap
            follower_x = outer if side > 0 else -outer - follower_width
            mos["s" + suffix] = self.nmos(shift_fingers, shift_x, mos_bottom)
            mos["f" + suffix] = self.nmos(follower_fingers, follower_x, mos_bottom)
        row_left = -tail_width / 2 - 2 * gap - shift_width - follower_width
        row_right = -row_left

        # thick oxide over the whole row
        self.rect("ThickGateOx", row_left - 0.27, mos_bottom - 0.52, row_right + 0.27, mos_top + 0.52)

        # gate line: poly bar, contacts, Metal1
        bar_bottom, bar_top = mos_top + 0.18, mos_top + 0.78
        self.rect("GatPoly", row_left + 0.34, bar_bottom, row_right - 0.34, bar_top)
        for device in mos.values():
            for left, right in device.gates:
                centre = (left + right) / 2
                self.rect("Cont", centre - 0.08, mos_top + 0.4, centre + 0.08, mos_top + 0.56)
        self.rect("Metal1", row_left + 0.3, mos_top + 0.32, row_right - 0.3, mos_top + 0.64)
        self.label("bias", "Metal1", row_left + 1.0, mos_top + 0.48, size=0.3)

        # substrate tie and vss rail under the row
        tie_bottom, tie_top = mos_bottom - 2.0, mos_bottom - 1.0
        self.rect("Activ", row_left, tie_bottom, row_right, tie_top)
        self.rect("pSD", row_left - 0.2, tie_bottom - 0.2, row_right + 0.2, tie_top + 0.2)
        x = row_left + 0.5
        while x < row_right - 0.4:
            self.rect("Cont", x - 0.08, (tie_bottom + tie_top) / 2 - 0.08, x + 0.08,
                      (tie_bottom + tie_top) / 2 + 0.08)
            x += 1.0
        rail_bottom, rail_top = tie_bottom - 0.6, tie_top + 0.2
        self.rect("Metal1", row_left, rail_bottom, row_right, rail_top)
        self.rect("Metal2", row_left, rail_bottom, row_right, rail_top)
        x = row_left + 0.5
        while x < row_right - 0.4:
            for cut in cut_array(x - 0.3, rail_bottom + 0.1, x + 0.3, rail_top - 0.1, 0.19, 0.29):
                self.rect("Via1", *cut)
            x += 1.5
        self.label("vss", "Metal1", row_left + 1.0, (rail_bottom + rail_top) / 2)

        # sources down to the rail, drains on a Metal2 strap
        strap_y = (mos_bottom + mos_top) / 2
        drains = {}
        for key, device in mos.items():
            for index, (left, right) in enumerate(device.strips):
                if index % 2 == 0:
                    self.rect("Metal1", left, rail_top - 0.1, right, mos_bottom + 0.1)
                else:
                    centre = (left + right) / 2
                    self.rect("Metal1", centre - 0.16, strap_y - 0.6, centre + 0.16, strap_y + 0.6)
                    for cut in cut_array(centre - 0.1, strap_y - 0.55, centre + 0.1,
                                         strap_y + 0.55, 0.19, 0.29):
                        self.rect("Via1", *cut)
            drain_left = device.strips[1][0] - 0.2
            drain_right = device.strips[-2][1] + 0.2
            self.rect("Metal2", drain_left, strap_y - 0.6, drain_right, strap_y + 0.6)
            drains[key] = (drain_left, drain_right, strap_y)

        # switching pair, collectors up, emitters down
        pair_y = -12.0
        pair_x = 6.0
        for side, suffix, other, base in ((-1, "p", "n", "inn"), (1, "n", "p", "inp")):
            self.half(side, suffix, other, base, pair_x, pair_y, drains)

        # tail: emitter resistors, tail bar and the resistor to the sink
        tail_y = -20.6
        self.rect("Metal2", -pair_x - 0.5, tail_y - 0.3, pair_x + 0.5, tail_y + 0.3)
        resistor = self.pcell("rppd", {"w": "2u", "l": "7.4u", "b": 0}, -1.0, -29.0)
        top_pin, bottom_pin = resistor.pins_by_y()
        self.rect("Metal1", top_pin[0], top_pin[1], top_pin[2], tail_y + 0.3)
        self.stack(0, tail_y, "Metal1", "Metal2", 1.2, 0.4)
        self.rect("Metal2", -0.5, drains["t"][2], 0.5, bottom_pin[3])
        self.stack(0, (bottom_pin[1] + bottom_pin[3]) / 2, "Metal1", "Metal2", 1.2, 0.2)
        self.net_label("tail", "Metal2", -3.0, tail_y)
        self.net_label("sink", "Metal2", 0.0, -40.0)

        # collector damper: resistor across the top of the pair, MIM on the n side
        damper = self.pcell("rppd", {"w": "1u", "l": "13.6u", "b": 0}, 7.88, -7.5, rotation=90)
        right_pin, left_pin = damper.pins_by_x()[::-1]
        self.stack((left_pin[0] + left_pin[2]) / 2, -7.0, "Metal1", "Metal2", 0.2, 0.6)
        self.rect("Metal2", -pair_x - 0.3, -7.3, -pair_x + 0.3, -9.7)
        self.rect("Metal2", (left_pin[0] + left_pin[2]) / 2 - 0.3, -7.3, -pair_x + 0.3, -6.7)
        cap = self.pcell("cmim", {"w": "1.41u", "l": "1.41u"}, 12.0, -7.705)
        mim = cap.box("MIM")
        self.rect("TopMetal1", 8.8, -7.82, mim[2] - 0.075, -6.18)
        self.stack(9.5, -7.0, "Metal1", "TopMetal1")
        self.rect("Metal1", right_pin[0], -7.3, 9.8, -6.7)
        self.net_label("damp", "Metal1", 9.0, -7.0)
        plate = cap.box("Metal5")
        self.rect("Metal5", plate[0], plate[1], plate[2] + 1.0, plate[3])
        self.stack(plate[2] + 0.5, -7.0, "Metal2", "Metal5")
        self.rect("Metal2", plate[2] + 0.2, -7.0, plate[2] + 0.8, -9.7)
        self.rect("Metal2", pair_x - 0.3, -9.7, plate[2] + 0.8, -10.3)

    def nmos(self, fingers, x, y):
        return self.pcell("nmosHV", {"w": f"{8 * fingers}u", "l": "1u", "ng": fingers}, x, y)

    def half(self, side, suffix, other, base_name, pair_x, pair_y, drains):
        """One side of the predriver, drawn for side -1 (p) and mirrored for side 1 (n).

        The pair transistor on the p side is the n input's, so its emitter is emn.
        """
        s = side

        def x(value):
            return s * value

        # pair transistor and its collector bar
        pair = self.pcell("npn13G2", {"Nx": 1}, x(pair_x), pair_y)
        collector, base_pin = pair.pin("C"), pair.pin("B")
        emitter = pair.box("Metal2.pin")
        bar_bottom, bar_top = -10.3, -9.7
        self.rect("Metal2", x(pair_x - 1.0), bar_bottom, x(20.0), bar_top)
        self.rect("Metal1", collector[0], collector[1], collector[2], bar_top)
        self.stack(x(pair_x), (bar_bottom + bar_top) / 2, "Metal1", "Metal2", 1.4, 0.2)

        # base stub and input label
        stub = (base_pin[0] - 0.2, base_pin[0] + 0.45) if s < 0 else (base_pin[2] - 0.45,
                                                                       base_pin[2] + 0.2)
        self.rect("Metal1", stub[0], pair_y - 4.0, stub[1], base_pin[3])
        self.label(base_name, "Metal1", sum(stub) / 2, pair_y - 2.0, size=0.3)

        # emitter resistor
        emitter_resistor = self.pcell("rppd", {"w": "2u", "l": "0.5u", "b": 0}, x(pair_x) - 1.0, -20.0)
        top_pin, bottom_pin = emitter_resistor.pins_by_y()
        self.rect("Metal2", x(pair_x) - 0.5, (top_pin[1] + top_pin[3]) / 2 - 0.3, x(pair_x) + 0.5,
                  emitter[3])
        self.stack(x(pair_x), (top_pin[1] + top_pin[3]) / 2, "Metal1", "Metal2", 1.2, 0.2)
        self.stack(x(pair_x), (bottom_pin[1] + bottom_pin[3]) / 2, "Metal1", "Metal2", 1.2, 0.2)
        self.net_label("em" + other, "Metal2", x(pair_x), -16.0)
        self.net_label("col" + suffix, "Metal2", x(14.0), (bar_bottom + bar_top) / 2)

        # load resistor beside the collector bar's end
        load_x = 19.0
        load = self.pcell("rppd", {"w": "2u", "l": "1.7u", "b": 0}, x(load_x) - 1.0, -9.0)
        top_pin, bottom_pin = load.pins_by_y()
        self.rect("TopMetal1", x(load_x) - 1.0, -5.2, x(load_x) + 1.0, 0.5)

        # strap to the spiral's n terminal
        terminal_x = SPIRAL_X + spiral.conductor(self.design.spiral).terminals["n"][1]
        self.rect("TopMetal1", x(load_x - 1.0), -1.5, x(terminal_x + 1.0), 0.5)
        self.stack(x(load_x), -4.2, "Metal1", "TopMetal1")
        self.rect("Metal1", x(load_x) - 0.3, top_pin[1], x(load_x) + 0.3, -4.2)
        self.rect("Metal1", x(load_x) - 0.3, bar_bottom, x(load_x) + 0.3, bottom_pin[3])
        self.stack(x(load_x), (bar_bottom + bar_top) / 2, "Metal1", "Metal2", 0.6, 0.2)
        self.net_label("mid" + suffix, "TopMetal1", x(load_x), -2.0)

        # shift capacitor: top plate on the collector, bottom plate on the follower side
        cap_left, cap_bottom = 8.0, -42.0
        cap = self.pcell("cmim", {"w": "25u", "l": "25u"},
                         x(cap_left) - (25.0 if s < 0 else 0.0), cap_bottom)
        plate = cap.box("Metal5")
        self.net_label("base" + suffix, "Metal5", x(33.2), -30.0)
        tab_x = 16.0
        self.rect("TopMetal1", x(tab_x) - 1.0, plate[3] - 1.5, x(tab_x) + 1.0, -9.0)
        self.stack(x(tab_x), (bar_bottom + bar_top) / 2, "Metal2", "TopMetal1")

        # shift resistor from the collector bar to the bottom plate
        shift_x = 12.0
        shift = self.pcell("rppd", {"w": "1u", "l": "5.5u", "b": 0}, x(shift_x) - 0.5, -15.9)
        top_pin, bottom_pin = shift.pins_by_y()
        self.stack(x(shift_x), (top_pin[1] + top_pin[3]) / 2, "Metal1", "Metal2", 0.2, 0.2)
        self.rect("Metal2", x(shift_x) - 0.3, (top_pin[1] + top_pin[3]) / 2 - 0.2, x(shift_x) + 0.3,
                  bar_top)
        self.stack(x(shift_x), (bottom_pin[1] + bottom_pin[3]) / 2 - 0.1, "Metal1", "Metal5", 0.2, 0.2)
        self.rect("Metal5", x(shift_x) - 0.4, plate[3] - 0.5, x(shift_x) + 0.4,
                  (bottom_pin[1] + bottom_pin[3]) / 2 + 0.2)

        # shift sink drain to the bottom plate
        drain_left, drain_right, strap_y = drains["s" + suffix]
        sink_x = (drain_left + drain_right) / 2
        self.rect("Metal2", sink_x - 0.3, strap_y, sink_x + 0.3, plate[1] - 0.4)
        self.stack(sink_x, plate[1] - 0.4, "Metal2", "Metal5", 0.2, 0.2)
        self.rect("Metal5", sink_x - 0.4, plate[1] - 0.8, sink_x + 0.4, plate[1] + 0.5)

        # follower, collector up to the vcc rail
        follower_x = 30.0
        follower = self.pcell("npn13G2", {"Nx": 3}, x(follower_x), pair_y,
                              rotation=180 if s < 0 else 0, mirror=s < 0)
        collector, base_pin = follower.pin("C"), follower.pin("B")
        emitter = follower.box("Metal2.pin")
        column = (collector[0] + collector[2]) / 2
        self.rect("Metal1", column - 1.0, collector[1], column + 1.0, -2.0)
        self.stack(column, -2.0, "Metal1", "TopMetal2", 1.2, 1.2)

        # follower base resistor from the bottom plate
        base_x = 35.5
        base_resistor = self.pcell("rppd", {"w": "2u", "l": "0.5u", "b": 0}, x(base_x) - 1.0, -18.0)
        top_pin, bottom_pin = base_resistor.pins_by_y()
        near = base_pin[0] if s < 0 else base_pin[2]
        self.rect("Metal1", near - 0.35, top_pin[1], near + 0.35, base_pin[3])
        self.net_label("b" + suffix, "Metal1", near, -15.5)
        self.rect("Metal1", min(near, x(base_x)) - 0.3, top_pin[1], max(near, x(base_x)) + 0.3,
                  top_pin[3])
        bottom_y = (bottom_pin[1] + bottom_pin[3]) / 2
        self.stack(x(base_x), bottom_y - 0.2, "Metal1", "Metal5", 0.2, 0.2)
        plate_edge = plate[0] if s < 0 else plate[2]
        self.rect("Metal5", x(base_x), bottom_y - 0.6, plate_edge - s * 0.5, bottom_y + 0.2)

        # follower emitter to its output resistor and the sink
        out_x = 39.0
        out_resistor = self.pcell("rppd", {"w": "2u", "l": "1.27u", "b": 0}, x(out_x) - 1.0, -23.0)
        top_pin, bottom_pin = out_resistor.pins_by_y()
        emitter_x = (emitter[0] + emitter[2]) / 2
        self.rect("Metal3", emitter_x - 0.5, emitter[1], emitter_x + 0.5, emitter[3])
        self.stack(emitter_x, (emitter[1] + emitter[3]) / 2, "Metal2", "Metal3", 1.0, 1.0)
        self.rect("Metal3", min(emitter_x, x(out_x)) - 0.5, emitter[1],
                  max(emitter_x, x(out_x)) + 0.5, emitter[1] + 1.0)
        top_y = (top_pin[1] + top_pin[3]) / 2
        self.rect("Metal3", x(out_x) - 0.5, top_y, x(out_x) + 0.5, emitter[1] + 1.0)
        self.stack(x(out_x), top_y, "Metal1", "Metal3", 1.2, 0.2)
        self.label("out" + suffix, "Metal3", x(out_x), emitter[1] + 0.5)
        bottom_y = (bottom_pin[1] + bottom_pin[3]) / 2
        self.stack(x(out_x), bottom_y, "Metal1", "Metal2", 1.2, 0.2)
        drain_left, drain_right, strap_y = drains["f" + suffix]
        self.rect("Metal2", x(out_x) - 0.5, strap_y, x(out_x) + 0.5, bottom_y)
        self.net_label("sink" + suffix, "Metal2", x(out_x), -40.0)


class Device:
    def __init__(self, builder, cell, trans):
        self.builder = builder
        self.cell = cell
        self.trans = trans

    def boxes(self, name, datatype=None):
        db = self.builder.db
        number, kind = LAYERS[name.split(".")[0]]
        if name.endswith(".pin"):
            kind = PIN_DATATYPE
        index = self.builder.layout.find_layer(number, kind if datatype is None else datatype)
        if index is None:
            return []
        region = db.Region(self.cell.begin_shapes_rec(index)).merged()
        dbu = self.builder.layout.dbu
        result = []
        for polygon in region.each():
            shape = polygon.bbox().to_dtype(dbu).transformed(self.trans)
            result.append((shape.left, shape.bottom, shape.right, shape.top))
        return result

    def box(self, name):
        boxes = self.boxes(name)
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes),
                max(b[3] for b in boxes))

    def pins_by_y(self):
        return sorted(self.boxes("Metal1.pin"), key=lambda b: -b[1])

    def pins_by_x(self):
        return sorted(self.boxes("Metal1.pin"), key=lambda b: b[0])

    def pin(self, name):
        """Metal1 pin under the PCell's text of that name (npn13G2: C and B)."""
        db = self.builder.db
        index = self.builder.layout.find_layer(63, 0)
        for shape in self.cell.shapes(index).each():
            if shape.is_text() and shape.text_string == name:
                offset = shape.text.trans.disp.to_dtype(self.builder.layout.dbu)
                point = self.trans * db.DPoint(offset.x, offset.y)
                for pin in self.boxes("Metal1.pin"):
                    if pin[1] - 0.2 <= point.y <= pin[3] + 0.2:
                        return pin
        raise KeyError(name)

    @property
    def gates(self):
        return sorted((b[0], b[2]) for b in self.boxes("GatPoly"))

    @property
    def strips(self):
        return sorted((b[0], b[2]) for b in self.boxes("Metal1"))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
