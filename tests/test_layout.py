"""Predriver layout and extraction tests"""

import importlib.util
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from saptx import spiral

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(f"layout_{name}", ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


predriver = load("predriver")
extract = load("extract")
DESIGN = spiral.read_design(predriver.SPIRAL_DESIGN)


def schematic_ports():
    for line in (ROOT / "blocks" / "predriver.sp").read_text().splitlines():
        if line.startswith(".subckt predriver"):
            return line.split()[2:]
    raise AssertionError("no .subckt predriver")


def encloses(outer, inner, margin):
    return (outer[0] <= inner[0] - margin + 1e-6 and outer[1] <= inner[1] - margin + 1e-6
            and outer[2] >= inner[2] + margin - 1e-6 and outer[3] >= inner[3] + margin - 1e-6)


# spiral cell from the conductor that sizes the model
def test_spiral_shapes_are_the_conductor():
    shapes, terminals = predriver.spiral_shapes(DESIGN)
    wire = spiral.conductor(DESIGN.spiral)
    metal = [(segment.layer, predriver.box(*segment.rectangle())) for segment in wire.segments]
    assert shapes[:len(metal)] == metal
    cuts = [rectangle for layer, rectangle in shapes if layer == "TopVia2"]
    assert len(cuts) == len(wire.vias) == DESIGN.spiral.vias
    for (x, y), cut in zip(wire.vias, cuts):
        assert cut[2] - cut[0] == pytest.approx(spiral.VIA_SIZE_UM)
        assert ((cut[0] + cut[2]) / 2, (cut[1] + cut[3]) / 2) == pytest.approx((x, y))
    assert terminals == wire.terminals
    print(f"spiral cell: {len(metal)} segments and {len(cuts)} cuts")


def test_spiral_shapes_on_grid():
    shapes, _ = predriver.spiral_shapes(DESIGN)
    for _, rectangle in shapes:
        for value in rectangle:
            assert abs(value / predriver.GRID - round(value / predriver.GRID)) < 1e-6


def test_spiral_pins_sit_on_the_terminals():
    pins = predriver.spiral_pins(DESIGN)
    wire = spiral.conductor(DESIGN.spiral)
    assert pins["p"][0] == wire.segments[0].layer == "TopMetal2"
    assert pins["n"][0] == wire.segments[-1].layer == "TopMetal1"
    for name, (_, rectangle) in pins.items():
        x, y = wire.terminals[name]
        assert rectangle[0] == pytest.approx(x)
        assert (rectangle[1] + rectangle[3]) / 2 == pytest.approx(y)


# via stacks
@pytest.mark.parametrize("lower, upper", [("Metal1", "Metal2"), ("Metal1", "TopMetal1"),
                                          ("Metal1", "TopMetal2"), ("Metal2", "Metal5")])
def test_stack_encloses_its_cuts(lower, upper):
    shapes = predriver.stack_shapes(0.0, 0.0, lower, upper, 1.2, 0.2)
    metals = predriver.METALS[predriver.METALS.index(lower):predriver.METALS.index(upper) + 1]
    pads = {}
    for layer, rectangle in shapes:
        if layer in metals:
            pads.setdefault(layer, []).append(rectangle)
    assert set(pads) == set(metals)
    for layer, rectangles in pads.items():
        for rectangle in rectangles:
            assert min(rectangle[2] - rectangle[0], rectangle[3] - rectangle[1]) >= predriver.MIN_WIDTH[layer] - 1e-6
    for level, cut in enumerate(("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")):
        below, above = predriver.METALS[level], predriver.METALS[level + 1]
        if below not in pads or above not in pads:
            continue
        size, space, under, over = predriver.CUTS[cut]
        cuts = [rectangle for layer, rectangle in shapes if layer == cut]
        assert cuts
        for rectangle in cuts:
            assert rectangle[2] - rectangle[0] == pytest.approx(size)
            assert any(encloses(pad, rectangle, under) for pad in pads[below])
            assert any(encloses(pad, rectangle, over) for pad in pads[above])


def test_cut_array_keeps_its_spacing():
    cuts = predriver.cut_array(0.0, 0.0, 1.2, 1.2, 0.19, 0.29)
    assert len(cuts) == 9
    for first in cuts:
        for second in cuts:
            if first != second:
                gap = max(second[0] - first[2], first[0] - second[2], second[1] - first[3],
                          first[1] - second[3])
                assert gap >= 0.29 - 1e-6


# ports
def test_ports_are_the_schematics():
    assert list(predriver.PORTS) == schematic_ports()
    assert extract.schematic_ports() == schematic_ports()


def test_every_port_labelled_on_metal(tmp_path):
    script = f"""
import json, sys
sys.path.insert(0, {str(ROOT / 'layout')!r})
import predriver
db = predriver.kit()
builder = predriver.Builder(db)
builder.draw()
top = builder.top
found = {{}}
for name, (layer, (x, y)) in builder.labels.items():
    metal = db.Region(top.shapes(builder.layer(layer)))
    pin = db.Region(top.shapes(builder.layer(layer, predriver.PIN_DATATYPE)))
    point = db.Box(round(x * 1000) - 1, round(y * 1000) - 1, round(x * 1000) + 1, round(y * 1000) + 1)
    found[name] = [layer, not (metal & db.Region(point)).is_empty(), not (pin & db.Region(point)).is_empty()]
spiral_cell = builder.layout.cell("spiral_pd")
shapes, _ = predriver.spiral_shapes(builder.design)
drawn = sorted(
    [builder.layout.get_info(index).name or str(builder.layout.get_info(index).layer), str(shape.dbox)]
    for index in builder.layout.layer_indexes() for shape in spiral_cell.shapes(index).each()
    if shape.is_box() and builder.layout.get_info(index).datatype == 0)
print(json.dumps({{"ports": found, "spiral_boxes": len(drawn), "spiral_shapes": len(shapes)}}))
"""
    python = os.environ.get("PYTHON_EXE") or sys.executable
    done = subprocess.run([python, "-c", script], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    result = json.loads(done.stdout.strip().splitlines()[-1])
    assert sorted(result["ports"]) == sorted(predriver.PORTS)
    for name, (layer, on_metal, on_pin) in result["ports"].items():
        assert layer in predriver.METALS, name
        assert on_metal and on_pin, name
    assert result["spiral_boxes"] == result["spiral_shapes"]
    print(f"ports labelled: {', '.join(sorted(result['ports']))}")


# own extraction
DECK = """* Extracted by KLayout
.SUBCKT predriver vss
M$1 vss bias sinkp vss sg13_hv_nmos L=1u W=8u AS=2.72p AD=1.52p PS=16.68u
+ PD=8.38u rfmode=0
Q$2 vcc bp outp vss npn13G2 we=70n le=900n Nx=3 m=1
R$3 colp midp vss rppd w=2u l=1.7u ps=0u b=0 m=1
C$4 \\$colp basep cap_cmim w=25u l=25u A=625p P=100u m=1
.ENDS predriver
"""


def test_device_cards_take_the_schematic_sizes():
    cards = extract.device_cards(DECK)
    assert cards == [
        "sinkp bias vss vss sg13_hv_nmos w=8u l=1u as=2.72p ad=1.52p ps=16.68u pd=8.38u",
        "vcc bp outp vss npn13G2 Nx=3",
        "colp midp vss rppd w=2u l=1.7u b=0",
        "$colp basep cap_cmim w=25u l=25u",
    ]


def test_capacitances_keep_named_nets():
    magic = "C0 colp vss 6.26f\nC1 a_12_3# vss 1.5f\nC2 colp colp 1f\nC3 outp coln 0.5f $ **FLOATING\n"
    kept, left_out = extract.capacitances(magic, {"colp", "vss", "outp", "coln"})
    assert kept == [("colp", "vss", pytest.approx(6.26e-15)), ("outp", "coln", pytest.approx(0.5e-15))]
    assert left_out == pytest.approx(1.5e-15)


def test_netlist_holds_the_spirals_as_black_boxes(tmp_path):
    path = tmp_path / "predriver.spice"
    extract.write_netlist(schematic_ports(), {"XLp": ("vcc", "midp"), "XLn": ("vcc", "midn")},
                          ["colp midp vss rppd w=2u l=1.7u b=0"], [("colp", "vss", 6e-15)], path)
    lines = path.read_text().splitlines()
    assert f".subckt predriver {' '.join(schematic_ports())}" in lines
    assert "XLp vcc midp spiral_pd" in lines and "XLn vcc midn spiral_pd" in lines
    body = lines[lines.index(".subckt spiral_pd p n") + 1]
    assert body == ".ends spiral_pd"


def test_spiral_netlist_holds_the_model_capacitance(tmp_path):
    half = extract.write_spiral_netlist(tmp_path / "spiral_pd.spice")
    assert 2 * half == pytest.approx(DESIGN.spiral.substrate_capacitance())
    assert ".subckt spiral_pd p n" in (tmp_path / "spiral_pd.spice").read_text()


# spiral nets from the layout
def test_schematic_spirals_are_read_from_the_schematic():
    assert extract.schematic_spirals() == {"XLp": ("vcc", "midp"), "XLn": ("vcc", "midn")}


@pytest.mark.parametrize("text, message", [
    (".subckt predriver a b\nXLp vcc spiral_pd\n.ends predriver\n", "1 nets"),
    (".subckt predriver a b\nXRp midp colp vss rppd w=2u l=1.7u b=0\n.ends predriver\n", "no spiral_pd"),
    (".subckt other a b\nXLp vcc midp spiral_pd\n.ends other\n", "no spiral_pd"),
])
def test_schematic_spirals_refuse_a_garbled_schematic(tmp_path, text, message):
    path = tmp_path / "predriver.sp"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        extract.schematic_spirals(path)


def test_schematic_spirals_need_the_file(tmp_path):
    with pytest.raises(OSError):
        extract.schematic_spirals(tmp_path / "missing.sp")


PLACEMENTS = ((-8.0, False), (8.0, True))


def spiral_layout(nets, drawn_ends=None):
    """Two spirals placed as the predriver places them, with a labelled pad on each end.

    nets holds, for each placement, the labels of the pads on its p and n ends;
    an empty tuple leaves that end without a pad, and two labels draw two pads.
    """
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("predriver")
    coil = layout.create_cell("spiral_pd")
    ends = extract.spiral_ends(DESIGN)
    for layer, rectangle in (drawn_ends or ends).values():
        coil.shapes(extract.layer_index(layout, layer)).insert(db.DBox(*rectangle))
    wire = spiral.conductor(DESIGN.spiral)
    pieces = {"p": (wire.segments[0].start, wire.segments[0].end),
              "n": (wire.segments[-1].end, wire.segments[-1].start)}
    for (x, mirror), labels in zip(PLACEMENTS, nets):
        trans = db.DCplxTrans(1, 90, mirror, x, 0)
        top.insert(db.DCellInstArray(coil.cell_index(), trans))
        for end, names in zip(("p", "n"), labels):
            layer = ends[end][0]
            outer, inner = (trans * db.DPoint(*point) for point in pieces[end])
            along = (inner - outer) * (1.0 / (inner - outer).length())

            # pads 1 um square, the first one on the terminal, the others further in
            for index, name in enumerate(names):
                centre = outer + along * (0.5 + 3.0 * index)
                pad = db.DBox(centre.x - 0.5, centre.y - 0.5, centre.x + 0.5, centre.y + 0.5)
                top.shapes(extract.layer_index(layout, layer)).insert(pad)
                top.shapes(extract.layer_index(layout, layer, predriver.TEXT_DATATYPE)).insert(
                    db.DText(name, db.DTrans(pad.center().x, pad.center().y)))
    return layout, top, ends


def found_nets(nets):
    layout, top, ends = spiral_layout(nets)
    placements = extract.take_out_spirals(layout, top, ends)
    top.flatten(-1, True)
    return extract.terminal_nets(layout, top, placements, ends)


def test_spiral_nets_known_answer():
    found = found_nets([(["vcc"], ["midp"]), (["vcc"], ["midn"])])
    assert found == [("vcc", "midp"), ("vcc", "midn")]
    named = extract.name_spirals(found, extract.schematic_spirals())
    assert named == {"XLp": ("vcc", "midp"), "XLn": ("vcc", "midn")}
    print(f"spiral nets: {named}")


def test_spiral_nets_refuse_a_swapped_terminal():
    found = found_nets([(["midp"], ["vcc"]), (["vcc"], ["midn"])])
    assert found == [("midp", "vcc"), ("vcc", "midn")]
    with pytest.raises(RuntimeError, match="schematic has XLp vcc midp"):
        extract.name_spirals(found, extract.schematic_spirals())


def test_spiral_nets_through_a_cut_from_below():
    import klayout.db as db

    layout, top, ends = spiral_layout([(["vcc"], []), (["vcc"], ["midn"])])
    point = db.DCplxTrans(1, 90, False, -8.0, 0) * db.DPoint(*spiral.conductor(DESIGN.spiral).terminals["n"])
    centre = point + db.DVector(0, 1.0)
    top.shapes(extract.layer_index(layout, "TopVia1")).insert(
        db.DBox(centre.x - 0.21, centre.y - 0.21, centre.x + 0.21, centre.y + 0.21))
    top.shapes(extract.layer_index(layout, "Metal5")).insert(
        db.DBox(centre.x - 1.0, centre.y - 1.0, centre.x + 1.0, centre.y + 1.0))
    top.shapes(extract.layer_index(layout, "Metal5", predriver.TEXT_DATATYPE)).insert(
        db.DText("midp", db.DTrans(centre.x, centre.y)))
    placements = extract.take_out_spirals(layout, top, ends)
    top.flatten(-1, True)
    assert extract.terminal_nets(layout, top, placements, ends) == [("vcc", "midp"), ("vcc", "midn")]


def test_spiral_nets_refuse_a_terminal_on_no_net():
    with pytest.raises(RuntimeError, match="end n on TopMetal1 touches 0 nets"):
        found_nets([(["vcc"], []), (["vcc"], ["midn"])])


def test_spiral_nets_refuse_a_terminal_on_two_nets():
    with pytest.raises(RuntimeError, match="touches 2 nets, not one: (midn, vss|vss, midn)"):
        found_nets([(["vcc"], ["midp"]), (["vcc"], ["midn", "vss"])])


def test_spiral_nets_refuse_a_spiral_cell_that_is_not_the_conductor():
    ends = extract.spiral_ends(DESIGN)
    layer, (left, bottom, right, top_edge) = ends["n"]
    short = dict(ends, n=(layer, (left, bottom, right, (bottom + top_edge) / 2)))
    layout, top, _ = spiral_layout([(["vcc"], ["midp"]), (["vcc"], ["midn"])], drawn_ends=short)
    with pytest.raises(RuntimeError, match="n end on TopMetal1"):
        extract.take_out_spirals(layout, top, ends)


def test_extraction_fails_without_a_layout(tmp_path, monkeypatch):
    monkeypatch.setattr(extract, "LAYOUT", tmp_path / "missing.gds")
    with pytest.raises(RuntimeError):
        extract.boxed_layout(tmp_path / "boxed.gds", extract.schematic_spirals())
