"""Netlist flattening tests"""

import subprocess
from pathlib import Path

import pytest

from saptx.netlist import NetlistError, flatten, of_cells, saved_vectors, vector_name
from saptx.raw import read_raw

CASES = Path(__file__).parent / "cases"
TOP = CASES / "netlist_top.sp"

EXPECTED = {
    "xlane.xinv.xmp": ("sg13_lv_pmos", {"d": "xlane.mid", "g": "in", "s": "xlane.vdd_stage", "b": "xlane.vdd_stage"}),
    "xlane.xinv.xmn": ("sg13_lv_nmos", {"d": "xlane.mid", "g": "in", "s": "0", "b": "0"}),
    "xlane.xpair.xq1": ("npn13g2", {"c": "out", "b": "xlane.mid", "e": "xlane.tail", "bn": "0"}),
    "xlane.xpair.xq2": ("npn13g2", {"c": "xlane.yb", "b": "ref", "e": "xlane.tail", "bn": "0"}),
    "xspare.xinv.xmp": ("sg13_lv_pmos", {"d": "xspare.mid", "g": "ref", "s": "xspare.vdd_stage", "b": "xspare.vdd_stage"}),
    "xspare.xinv.xmn": ("sg13_lv_nmos", {"d": "xspare.mid", "g": "ref", "s": "0", "b": "0"}),
    "xspare.xpair.xq1": ("npn13g2", {"c": "out2", "b": "xspare.mid", "e": "xspare.tail", "bn": "0"}),
    "xspare.xpair.xq2": ("npn13g2", {"c": "xspare.yb", "b": "in", "e": "xspare.tail", "bn": "0"}),
}

RUN_DECK = """flattening check against ngspice names
.include {standins}
.include {top}
Vcc vcc 0 2.5
Vin in 0 0.9
Vref ref 0 0.3
{save}
.tran 1p 10p
.end
"""


def run_deck(folder, save):
    deck = folder / "flat.cir"
    deck.write_text(RUN_DECK.format(
        standins=CASES / "netlist_standins.sp", top=TOP, save=save))
    raw = folder / "flat.raw"
    result = subprocess.run(["ngspice", "-b", "-r", str(raw), str(deck)], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_raw(raw)


def test_flatten_nested_case():
    print("flattening netlist_top.sp: nested instances, include, continuations")
    devices = flatten(TOP)
    found = {device.name: (device.cell, device.nets) for device in devices}
    assert found == EXPECTED
    assert [device.name for device in of_cells(devices, {"npn13g2"})] == [
        "xlane.xpair.xq1", "xlane.xpair.xq2", "xspare.xpair.xq1", "xspare.xpair.xq2"]


def test_whole_deck_title_skipped(tmp_path):
    print("a deck's title line is not read as an instance")
    deck = write_deck(tmp_path, f"Xtitle in out stage\n.include {TOP}\nVcc vcc 0 2.5\n.end\n")
    assert {device.name for device in flatten(deck, title=True)} == set(EXPECTED)
    with pytest.raises(NetlistError, match="xtitle"):
        flatten(deck)


def test_vector_names():
    print("ground has no vector, other nets are v(net)")
    assert vector_name("0") is None
    assert vector_name("xlane.xfm1.net3") == "v(xlane.xfm1.net3)"
    assert "v(0)" not in saved_vectors(flatten(TOP))


def test_saved_names_exist_in_ngspice_run(tmp_path):
    print("running ngspice with .save of the flattened nets only")
    vectors = saved_vectors(flatten(TOP))
    plot = run_deck(tmp_path, ".save " + " ".join(vectors))
    assert set(plot.vectors) == {"time", *vectors}

    # port mapping carries the parent's net, so the stage rail reads its source
    assert plot["v(xlane.vdd_stage)"][-1] == pytest.approx(1.2)
    assert plot["v(xspare.yb)"][-1] > 2.0


def test_saved_names_match_full_save(tmp_path):
    print("running ngspice with every node saved")
    plot = run_deck(tmp_path, "")
    vectors = set(saved_vectors(flatten(TOP)))
    nodes = {name for name in plot.vectors if name.startswith("v(")}
    assert vectors <= nodes
    assert nodes - vectors == {"v(vcc)"}


def write_deck(folder, text, name="deck.sp"):
    path = folder / name
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, message", [
    ("X1 a b missing\n", "unknown subcircuit"),
    (".subckt two p q\nR1 p q 1k\n.ends\nX1 a b c two\n", "ports"),
    (".subckt two p q\nXq p q 0 npn13G2\n.ends\nX1 a b two\n", "needs 4"),
    (".subckt open p q\nR1 p q 1k\n", "no .ends"),
    (".include absent.sp\n", "not found"),
    ("+ r1 a b 1k\n", "continuation"),
])
def test_bad_netlists_raise(tmp_path, text, message):
    print(f"bad netlist raises: {message}")
    with pytest.raises(NetlistError, match=message):
        flatten(write_deck(tmp_path, text))


def test_kit_cells_skipped_only_when_listed():
    print("rppd and cap_cmim pass over by default and raise when not listed")
    assert len(flatten(TOP)) == 8
    with pytest.raises(NetlistError, match="unknown subcircuit rppd"):
        flatten(TOP, others={"cap_cmim"})


def test_missing_netlist_raises(tmp_path):
    print("an absent netlist raises")
    with pytest.raises(NetlistError):
        flatten(tmp_path / "absent.sp")
