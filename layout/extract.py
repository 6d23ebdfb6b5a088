# Predriver extraction with the spirals as black boxes

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "layout"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import predriver  # noqa: E402
from saptx import spiral  # noqa: E402

LAYOUT = ROOT / "build" / "gds" / "predriver.gds"
SCHEMATIC = ROOT / "blocks" / "predriver.sp"
FOLDER = ROOT / "build" / "layout"
OUTPUT = FOLDER / "predriver.spice"
SPIRAL_OUTPUT = FOLDER / "spiral_pd.spice"
TOP = "predriver"
SPIRAL = "spiral_pd"

MAGIC_SCRIPT = """crashbackups stop
drc off
gds read {gds}
load {top}
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o magic.spice
quit -noprompt
"""

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpfa])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SCALES.get(match[2] or "", 1.0)


def schematic_ports(path=SCHEMATIC, name=TOP):
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise ValueError(f"{path} has no .subckt {name}")


def schematic_spirals(path=SCHEMATIC, name=TOP):
    """Spiral instances of the schematic and the nets on their p and n ends."""
    spirals, inside = {}, False
    for line in joined_lines(path.read_text()):
        words = line.split(";")[0].split()
        keyword = words[0].lower() if words else ""
        if keyword in (".subckt", ".ends"):
            inside = keyword == ".subckt" and len(words) > 1 and words[1] == name
            continue
        nodes = [word for word in words if "=" not in word]
        if inside and keyword.startswith("x") and nodes[-1] == SPIRAL:
            if len(nodes) != 4:
                raise ValueError(f"{path}: {words[0]} has {len(nodes) - 2} nets, not the spiral's 2")
            spirals[words[0]] = (nodes[1], nodes[2])
    if not spirals:
        raise ValueError(f"{path} has no {SPIRAL} instance in .subckt {name}")
    return spirals


def joined_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.split(" $ ")[0].strip())
    return lines


def net(name):
    return name.replace("\\", "")


def device_cards(text):
    """The kit deck's devices as the schematic writes them, with their nets."""
    cards = []
    for line in joined_lines(text):
        words = line.split()
        kind = words[0][0].upper()
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        nodes = [net(word) for word in words[1:] if "=" not in word]
        if kind == "M":
            # the kit's writer gives a MOS's terminals as source, gate, drain, bulk
            source, gate, drain, bulk, model = nodes[:5]
            sizes = " ".join(f"{key}={values[key]}" for key in ("w", "l", "as", "ad", "ps", "pd"))
            cards.append(f"{drain} {gate} {source} {bulk} {model} {sizes}")
        elif kind == "Q":
            collector, base, emitter, substrate, model = nodes[:5]
            cards.append(f"{collector} {base} {emitter} {substrate} {model} Nx={values['nx']}")
        elif kind == "R":
            first, second, body, model = nodes[:4]
            cards.append(f"{first} {second} {body} {model} w={values['w']} l={values['l']} b={values['b']}")
        elif kind == "C":
            top, bottom, model = nodes[:3]
            cards.append(f"{top} {bottom} {model} w={values['w']} l={values['l']}")
    return cards


def capacitances(text, known):
    """Magic's wiring capacitances between named nets, and the sum of those it leaves out."""
    kept, left_out = [], 0.0
    for line in joined_lines(text):
        words = line.split()
        if not words[0].upper().startswith("C") or len(words) < 4:
            continue
        first, second, farads = words[1], words[2], number(words[3])
        if first == second or farads <= 0:
            continue
        if first in known and second in known:
            kept.append((first, second, farads))
        else:
            left_out += farads
    return sorted(kept), left_out


def write_netlist(ports, spirals, cards, wiring, path=OUTPUT):
    lines = [f"* {TOP}, extracted by layout/extract.py with the spirals as black boxes",
             f".subckt {TOP} {' '.join(ports)}"]
    lines += [f"{name} {first} {second} {SPIRAL}" for name, (first, second) in spirals.items()]
    lines += [f"X{index} {card}" for index, card in enumerate(cards)]
    lines += [f"Cw{index} {first} {second} {farads:.6g}" for index, (first, second, farads) in enumerate(wiring)]
    lines += [f".ends {TOP}", "",
              "* The spiral is held as a black box here. Its pi model comes from",
              "* build/spice/spirals.sp, which the simulator reads before this file.",
              f".subckt {SPIRAL} p n", f".ends {SPIRAL}", ""]
    path.write_text("\n".join(lines))


def write_spiral_netlist(path=SPIRAL_OUTPUT):
    """The spiral cell on its own: the pi model's shunt capacitance, half at each end."""
    design = spiral.read_design(ROOT / "blocks" / f"{SPIRAL}.toml")
    half = design.spiral.substrate_capacitance() / 2
    path.write_text("\n".join([
        f"* {SPIRAL}, extracted by layout/extract.py from the drawn geometry",
        "* The series branch is held as a black box; its R and L are in build/spice/spirals.sp.",
        f".subckt {SPIRAL} p n", f"Cp p 0 {half:.6g}", f"Cn n 0 {half:.6g}", f".ends {SPIRAL}", ""]))
    return half


def spiral_ends(design):
    """The conductor's two end pieces, where the top cell's metal lands, as (layer, box) in um."""
    wire = spiral.check_conductor(spiral.conductor(design.spiral))
    return {"p": (wire.segments[0].layer, wire.segments[0].rectangle()),
            "n": (wire.segments[-1].layer, wire.segments[-1].rectangle())}


def layer_index(layout, name, datatype=0):
    import klayout.db as db

    number = predriver.LAYERS[name][0]
    return layout.layer(db.LayerInfo(number, datatype))


def take_out_spirals(layout, top, ends):
    """Delete the spiral instances from the top cell and return their placements.

    The spiral cell must still hold both conductor ends, or the layout was drawn
    from another spiral than blocks/spiral_pd.toml describes.
    """
    import klayout.db as db

    coil = layout.cell(SPIRAL)
    if top is None or coil is None:
        raise RuntimeError(f"the layout has no cell {TOP if top is None else SPIRAL}")

    # check the drawn ends against the conductor
    for end, (layer, rectangle) in ends.items():
        drawn = db.Region(coil.begin_shapes_rec(layer_index(layout, layer)))
        if not (db.Region(db.DBox(*rectangle).to_itype(layout.dbu)) - drawn).is_empty():
            raise RuntimeError(f"the {SPIRAL} cell does not hold the conductor's {end} end on {layer}; "
                               "rebuild the layout")

    placements = []
    for instance in list(top.each_inst()):
        if instance.cell_index == coil.cell_index():
            placements.append(instance.dcplx_trans)
            instance.delete()
    if not placements:
        raise RuntimeError(f"{TOP} places no {SPIRAL}")
    return sorted(placements, key=lambda trans: (trans.disp.x, trans.disp.y))


def metal_nets(layout, cell):
    """Nets of the cell through the metal stack and its vias, named by their labels.

    Poly and diffusion are left out, so that no resistor body joins its two ends.
    """
    import klayout.db as db

    nets = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    metals = {name: nets.make_layer(layer_index(layout, name), name)
              for name in predriver.METALS + tuple(predriver.CUTS)}
    for name in metals:
        nets.connect(metals[name])
    for lower, cut, upper in zip(predriver.METALS, predriver.CUTS, predriver.METALS[1:]):
        nets.connect(metals[lower], metals[cut])
        nets.connect(metals[cut], metals[upper])
    for name in predriver.METALS:
        for datatype in (predriver.TEXT_DATATYPE, predriver.PIN_DATATYPE):
            text = nets.make_text_layer(layer_index(layout, name, datatype), f"{name}.{datatype}")
            nets.connect(metals[name], text)
    nets.extract_netlist()
    return nets, nets.netlist().circuit_by_name(cell.name), metals


def terminal_nets(layout, cell, placements, ends):
    """The net on each end of each placed spiral, as (p, n); exactly one net must touch an end.

    A net touches an end through its metal on the end's layer, or through a cut
    that lands on the end from above or below.
    """
    import klayout.db as db

    nets, circuit, metals = metal_nets(layout, cell)
    every = list(circuit.each_net()) if circuit else []
    cuts = list(predriver.CUTS)
    found = []
    for trans in placements:
        pair = []
        for end, (layer, rectangle) in ends.items():
            shape = db.Region(db.DBox(*rectangle).transformed(trans).to_itype(layout.dbu))
            level = predriver.METALS.index(layer)
            landing = [metals[cut] for cut in cuts[max(level - 1, 0):level + 1]]

            def touches(net):
                if not nets.shapes_of_net(net, metals[layer], True).interacting(shape).is_empty():
                    return True
                return any(not nets.shapes_of_net(net, cut, True).overlapping(shape).is_empty()
                           for cut in landing)

            touching = [net.expanded_name() for net in every if touches(net)]
            where = f"{SPIRAL} at ({trans.disp.x:g}, {trans.disp.y:g}) um, end {end} on {layer}"
            if len(touching) != 1:
                raise RuntimeError(f"{where} touches {len(touching)} nets, not one: "
                                   f"{', '.join(touching) or 'none'}")
            pair.append(touching[0])
        found.append(tuple(pair))
    return found


def name_spirals(found, schematic):
    """The schematic's names for the spirals found in the layout, matched by their nets."""
    if sorted(found) != sorted(schematic.values()):
        listed = "; ".join(f"{p} {n}" for p, n in found)
        expected = "; ".join(f"{name} {p} {n}" for name, (p, n) in schematic.items())
        raise RuntimeError(f"the spirals' nets (p n) in the layout are {listed}, "
                           f"but the schematic has {expected}")
    left = dict(schematic)
    named = {}
    for pair in found:
        name = next(name for name, ends in left.items() if ends == pair)
        named[name] = left.pop(name)
    return {name: named[name] for name in schematic}


def boxed_layout(path, schematic):
    """The layout flattened with the spiral cells taken out, and the spirals' nets."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(LAYOUT))
    top = layout.cell(TOP)
    ends = spiral_ends(spiral.read_design(ROOT / "blocks" / f"{SPIRAL}.toml"))
    placements = take_out_spirals(layout, top, ends)
    top.flatten(-1, True)
    layout.write(str(path), db.SaveLayoutOptions())
    spirals = name_spirals(terminal_nets(layout, top, placements, ends), schematic)
    return path, spirals


def run(command, log, cwd):
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode:
        raise RuntimeError(f"{command[0]} failed; see {log}")


def main():
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech"
    FOLDER.mkdir(parents=True, exist_ok=True)

    # flatten without the spirals, and find their nets
    gds, spirals = boxed_layout(FOLDER / "predriver_boxed.gds", schematic_spirals())
    print(f"wrote {gds.relative_to(ROOT)}")
    for name, (first, second) in spirals.items():
        print(f"{name}: p on {first}, n on {second}, as in the schematic")

    # devices from the kit's LVS deck
    devices = FOLDER / "devices.cir"
    devices.unlink(missing_ok=True)
    settings = {"input": gds, "topcell": TOP, "target_netlist": devices, "report": FOLDER / "deck.lvsdb",
                "log": FOLDER / "deck_run.log", "run_mode": "flat", "thr": 1, "net_only": "true",
                "no_simplify": "true", "top_lvl_pins": "true"}
    command = ["klayout", "-b", "-r", str(kit / "klayout" / "tech" / "lvs" / "sg13g2.lvs")]
    for key, value in settings.items():
        command += ["-rd", f"{key}={value}"]
    print("extracting devices with the kit's LVS deck")
    run(command, FOLDER / "deck.log", FOLDER)
    cards = device_cards(devices.read_text())

    # capacitances from Magic
    (FOLDER / "extract.tcl").write_text(MAGIC_SCRIPT.format(gds=gds.name, top=TOP))
    print("extracting capacitance with Magic")
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit / "magic" / "ihp-sg13g2.magicrc"),
         "extract.tcl"], FOLDER / "magic.log", FOLDER)

    # every net must carry its schematic name
    ports = schematic_ports()
    known = {word for card in cards for word in card.split()[:-1] if "=" not in word}
    known |= {name for ends in spirals.values() for name in ends}
    unnamed = sorted(name for name in known if name.startswith("$") or re.fullmatch(r"\d+", name))
    if unnamed:
        raise RuntimeError(f"nets without a label in {devices}: {', '.join(unnamed)}")
    known = {name for name in known if not name.startswith("$")}
    missing = [port for port in ports if port not in known]
    if missing:
        raise RuntimeError(f"ports not found in the layout: {', '.join(missing)}")
    wiring, left_out = capacitances((FOLDER / "magic.spice").read_text(), known)

    write_netlist(ports, spirals, cards, wiring)
    total = sum(farads for *_, farads in wiring)
    print(f"{len(cards)} devices, {len(wiring)} capacitors, {total * 1e15:.1f} fF of wiring "
          f"({left_out * 1e15:.2f} fF on unnamed nodes left out)")
    print(f"wrote {OUTPUT.relative_to(ROOT)}")

    # the spiral cell on its own
    half = write_spiral_netlist()
    print(f"wrote {SPIRAL_OUTPUT.relative_to(ROOT)}: {half * 1e15:.1f} fF at each end")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, RuntimeError, ValueError) as error:
        sys.exit(f"layout/extract.py: {error}")
