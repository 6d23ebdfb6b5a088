"""Lane testbench"""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

UI = 100e-12
WORD_PERIOD = 3.2e-9
T0 = 1.0e-9
POWER_UP = 1.0e-6
RAMP = 100e-9
PRBS7_PERIOD = 127

PARENTS = ["lane/ser32to8.sp", "lane/ser8to4.sp", "lane/ser4to2.sp", "lane/final_stage.sp",
           "lane/clocks.sp", "lane/tx_output.sp", "lane/lane_top.sp"]


@dataclass
class Profile:
    """FFE segment counts of one channel's profile."""
    pre: int
    post: int

    @property
    def main(self):
        return 16 - self.pre - self.post


@dataclass
class LaneSetup:
    channel: str
    profile: Profile
    dcc_code: int
    trim_code: int = 8
    seed: int = 0x7F
    neighbour_seeds: tuple = (0x35, 0x5A, 0x1C)
    words: int = 0
    logic_power_w: float = 4e-3
    stop: float = 0.0
    step: float = 4e-12
    notes: list = field(default_factory=list)


# fixed codes until the logic trains them
SETUPS = {
    "long": LaneSetup(
        channel="channel_long", profile=Profile(pre=0, post=5), dcc_code=0,
        notes=["profile pre 0, post 5: the largest peak-distortion opening of the long channel's "
               "pulse with ideal taps in steps of 1/16 (python3 -m saptx.model)",
               "trim code: the code nearest 100 ohm at this corner (benches/output_op.sp), "
               "which the calibration is to find",
               "dcc code 0 because the bench clock has 50% duty"]),
    "short": LaneSetup(
        channel="channel_short", profile=Profile(pre=0, post=2), dcc_code=0,
        notes=["profile pre 0, post 2: the largest peak-distortion opening of the short channel's "
               "pulse with ideal taps in steps of 1/16 (python3 -m saptx.model)",
               "trim code: the code nearest 100 ohm at this corner (benches/output_op.sp), "
               "which the calibration is to find",
               "dcc code 0 because the bench clock has 50% duty"]),
}

# trim code nearest 100 ohm differential at each corner, from benches/output_op.sp
TRIM_CODES = {"typ": 8, "slow_hot": 2, "slow_cold": 5, "fast_cold": 12}


def pulse(name, plus, minus, low, high, delay, edge_2080, period, duty=0.5):
    """A PULSE source whose 20 to 80% edge is edge_2080 and whose 50% crossing of the rise is at delay."""
    full = edge_2080 / 0.6
    width = duty * period - full
    start = delay - full / 2
    return f"{name} {plus} {minus} PULSE({low} {high} {start:.6e} {full:.6e} {full:.6e} {width:.6e} {period:.6e})"


# power-up attempts, tried in this order: supply ramp time and shunt to gnd on every node
POWER_UP_TRIES = [(100e-9, None), (100e-9, 1e12), (300e-9, None), (300e-9, 1e12), (1e-6, None), (1e-6, 1e12)]


def supply_ramp(value, ramp=RAMP):
    """A level that rises with the supplies over the power-up ramp."""
    return f"PWL(0 0 {ramp:.3e} {{{value}}})"


def cml_clock(name, period, edge_2080):
    """A differential CML clock from the bench, 50 ohm per side, rising at T0."""
    return "\n".join([
        pulse(f"V{name}p", f"{name}_srcp", "0", "{vcc-0.25}", "{vcc}", T0, edge_2080, period),
        pulse(f"V{name}n", f"{name}_srcn", "0", "{vcc}", "{vcc-0.25}", T0, edge_2080, period),
        f"R{name}p {name}_srcp {name}p 50",
        f"R{name}n {name}_srcn {name}n 50",
    ])


def cmos_phase(name, quarter):
    """One 312.5 MHz phase on vdd from the bench, 100 ohm source."""
    delay = T0 + quarter * WORD_PERIOD / 4
    return "\n".join([
        pulse(f"V{name}", f"{name}_src", "0", 0, "{vdd}", delay, 80e-12, WORD_PERIOD),
        f"R{name} {name}_src {name} 100",
    ])


def word_sources(bits, words):
    """PWL sources for the flops' D inputs, changing at ph180 so that each ph0 edge takes the next word."""
    lines = []
    edge = 100e-12
    for index in range(32):
        points = [(0.0, bits[index])]
        for word in range(1, words):
            change = T0 + (word - 1) * WORD_PERIOD + WORD_PERIOD / 2
            previous, value = bits[32 * (word - 1) + index], bits[32 * word + index]
            if value != previous:
                points += [(change, previous), (change + edge, value)]
        text = " ".join(f"{time:.6e} {level}" for time, level in
                        [(time, "{vdd}" if level else "0") for time, level in points])
        lines.append(f"Vd{index} dsrc{index} 0 PWL({text})")
        lines.append(f"Rd{index} dsrc{index} dflop{index} 100")
    return "\n".join(lines)


def flops():
    """Kit flip-flops that launch d[31:0] on ph0, as the logic's output registers do."""
    lines = []
    for index in range(32):
        lines.append(f"Xflop{index} d{index} dbar{index} ph0 dflop{index} vdd_lane vdd_lane 0 sg13g2_dfrbp_1")
    return "\n".join(lines)


def logic_load(stop, power):
    """The rest of the logic as a ph0-synchronous triangle of charge on the lane's vdd."""
    charge = power / (1.2 * (1 / WORD_PERIOD))
    base = 0.5e-9
    peak = 2 * charge / base
    points = ["0 0"]
    edge = T0
    while edge < stop:
        points += [f"{edge:.6e} 0", f"{edge + base / 2:.6e} {peak:.6e}", f"{edge + base:.6e} 0"]
        edge += WORD_PERIOD
    return f"Ilogic vdd_lane 0 PWL({' '.join(points)})"


def rails():
    """Board supplies, four 1 nH package pins per rail into shared on-chip rails, and this lane's meters."""
    lines = ["Vvcc_board vcc_board 0 {vcc}", "Vvdd_board vdd_board 0 {vdd}"]
    for pin in range(4):
        for rail in ("vcc", "vdd"):
            lines += [f"Lpkg_{rail}{pin} {rail}_board {rail}_pin{pin} 1n",
                      f"Rpkg_{rail}{pin} {rail}_pin{pin} {rail}_chip 0.1"]
    lines += ["Vmeter_vcc vcc_chip vcc_lane 0", "Vmeter_vdd vdd_chip vdd_lane 0"]
    return "\n".join(lines)


def neighbour_load(index, seed, stop, setup, vdd_dc=5e-3, vcc_dc=74e-3, phase_charge=3.4e-12):
    """One neighbouring lane as bench current sources with this lane's currents and its own PRBS7 seed."""
    from saptx import prbs

    bits = prbs.prbs7(seed, 8 * int(stop / WORD_PERIOD + 2) * 4)
    logic_charge = setup.logic_power_w / (1.2 / WORD_PERIOD)
    base = 0.5e-9
    events = []
    edge, phase = T0, 0
    while edge < stop:
        window = bits[8 * phase: 8 * phase + 8]
        toggles = np.count_nonzero(np.diff(np.concatenate([[bits[max(8 * phase - 1, 0)]], window])))
        charge = phase_charge * toggles / 4
        if phase % 4 == 0:
            charge += logic_charge
        events.append((edge, charge))
        edge += WORD_PERIOD / 4
        phase += 1
    points = [f"0 {vdd_dc:.6e}"]
    for time, charge in events:
        peak = vdd_dc + 2 * charge / base
        points += [f"{time:.6e} {vdd_dc:.6e}", f"{time + base / 2:.6e} {peak:.6e}",
                   f"{time + base:.6e} {vdd_dc:.6e}"]
    return "\n".join([
        f"Inbr{index}_vdd vdd_chip 0 PWL({' '.join(points)})",
        f"Inbr{index}_vcc vcc_chip 0 {vcc_dc}",
        f"Xnbr{index}_decap_vdd vdd_chip 0 decap units=8",
        f"Xnbr{index}_decap_vcc vcc_chip 0 decap units=1",
    ])


def far_end():
    """200 fF of pad and ESD at each far-end pin into a 100 ohm differential load."""
    return "\n".join(["Cfar_p rxp 0 200f", "Cfar_n rxn 0 200f", "Rload rxp rxn 100"])


def profile_enables(profile):
    """Thermometer enables of the three banks for one profile."""
    enables = {}
    for bank, size, count in (("pre", 3, profile.pre), ("post", 6, profile.post), ("main", 16, profile.main)):
        for segment in range(size):
            enables[f"{bank}_en{segment}"] = segment < count
    return enables


def top_instance(setup, enable="vdd_lane"):
    """The lane under test, with its codes tied to the logic levels that the bench holds."""
    ports = [f"d{index}" for index in range(32)]
    ports += ["ph0", "ph90", "ph180", "ph270", "ck5gp", "ck5gn", "ck2g5p", "ck2g5n", "ck1g25p", "ck1g25n"]
    code = setup.dcc_code & 0x3F
    ports += ["vdd_lane" if code >> bit & 1 else "0" for bit in range(5, -1, -1)]
    enables = profile_enables(setup.profile)
    for bank, size in (("pre", 3), ("post", 6), ("main", 16)):
        ports += ["vdd_lane" if enables[f"{bank}_en{segment}"] else "0" for segment in range(size - 1, -1, -1)]
    ports += ["vdd_lane" if setup.trim_code >> bit & 1 else "0" for bit in range(3, -1, -1)]
    ports += [enable, "txp", "txn", "vcc_lane", "vdd_lane", "0"]
    return f"Xlane {' '.join(ports)} saptx_lane"


def deck(setup, header, netlist, saved, nodesets=()):
    """The whole lane deck for one corner."""
    from saptx import prbs

    stop = setup.stop
    bits = prbs.prbs7(setup.seed, 32 * setup.words)
    kit_cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    parts = [f"* SAPTX lane over {setup.channel}",
             f".include {header}", f".include {netlist}", f".include {kit_cells}"]
    parts += [f".include {ROOT / path}" for path in PARENTS + [f"lane/{setup.channel}.sp"]]
    parts += ["", "* " + "\n* ".join(setup.notes), "", rails(), "",
              cml_clock("ck5g", 200e-12, 25e-12), cml_clock("ck2g5", 400e-12, 40e-12),
              cml_clock("ck1g25", 800e-12, 40e-12)]
    parts += [cmos_phase(name, quarter) for quarter, name in enumerate(["ph0", "ph90", "ph180", "ph270"])]
    parts += [word_sources(bits, setup.words), flops(), logic_load(stop, setup.logic_power_w), "",
              top_instance(setup), f"Xchannel txp txn rxp rxn {setup.channel}", far_end(), ""]
    parts += [neighbour_load(index, seed, stop, setup) for index, seed in enumerate(setup.neighbour_seeds)]
    parts += ["", *nodesets, ".options method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5",
              f".save {' '.join(saved)}",
              f".tran {setup.step:.3e} {stop:.6e}",
              ".control", "set filetype=binary", "run", "linearize", "write lane.raw", ".endc", ".end"]
    return "\n".join(parts) + "\n"


def kit_spiceinit(folder):
    """A start-up file for a run outside signoff, with the kit's OSDI models and one thread."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def stress_devices(header, netlist, folder):
    """Every npn13G2 and sg13_lv device of the lane, with its nets as the lane deck names them."""
    from saptx import netlist as flat

    top = folder / "stress_top.sp"
    parents = "\n".join(f".include {ROOT / path}" for path in PARENTS)
    top.write_text(f"* stress view\n.include {netlist}\n{parents}\n" + top_instance(SETUPS["long"]) + "\n.end\n")
    return flat.flatten(str(top), title=True)


def without_self_heating(netlist, folder):
    """A copy of the cells with every npn13G2 instance's self-heating turned off.

    Only the power-up and standby ramps use it. On a ramp the kit's HBT
    self-heating model met NaN at every corner, while the lane's own run keeps
    the full model.
    """
    text = Path(netlist).read_text()
    lines = [line + " selft=0" if re.match(r"(?i)^x\S*\s.*\bnpn13g2\b", line) else line
             for line in text.split("\n")]
    if not any(line.endswith(" selft=0") for line in lines):
        raise RuntimeError(f"{netlist} has no npn13G2 instance to change")
    path = folder / "cells_ramp.spice"
    path.write_text("\n".join(lines))
    return path


def powerup_deck(setup, header, netlist, ramp=RAMP, shunt=None):
    """The lane powering up with every clock and input parked, run until its bias has settled."""
    kit_cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    parts = [f"* SAPTX lane power-up over {setup.channel}",
             f".include {header}", f".include {netlist}", f".include {kit_cells}"]
    parts += [f".include {ROOT / path}" for path in PARENTS + [f"lane/{setup.channel}.sp"]]
    parts += [rails().replace("0 {vcc}", f"0 {supply_ramp('vcc', ramp)}").replace("0 {vdd}", f"0 {supply_ramp('vdd', ramp)}")]
    for name in ("ck5g", "ck2g5", "ck1g25"):
        parts += [f"V{name}p {name}_srcp 0 {supply_ramp('vcc-0.25', ramp)}", f"V{name}n {name}_srcn 0 {supply_ramp('vcc', ramp)}",
                  f"R{name}p {name}_srcp {name}p 50", f"R{name}n {name}_srcn {name}n 50"]
    parts += [f"R{name} {name} 0 100" for name in ("ph0", "ph90", "ph180", "ph270")]
    parts += [f"Rd{index} dflop{index} 0 100" for index in range(32)]
    parts += [flops(), top_instance(setup), f"Xchannel txp txn rxp rxn {setup.channel}", far_end()]
    for index in range(len(setup.neighbour_seeds)):
        parts += [f"Inbr{index}_vdd vdd_chip 0 PWL(0 0 {ramp:.3e} 5e-3)",
                  f"Inbr{index}_vcc vcc_chip 0 PWL(0 0 {ramp:.3e} 74e-3)",
                  f"Xnbr{index}_decap_vdd vdd_chip 0 decap units=8",
                  f"Xnbr{index}_decap_vcc vcc_chip 0 decap units=1"]

    options = ".options method=gear reltol=1e-3" + (f" rshunt={shunt:g}" if shunt else "")
    parts += [options, ".save all", f".tran 1n {ramp + POWER_UP:.3e}",
              ".control", "set filetype=binary", "run", "write powerup.raw", ".endc", ".end"]
    return "\n".join(parts) + "\n"


def powerup_nodesets(setup, folder, header, netlist):
    """Nodesets for every circuit node from the settled end of the power-up.

    Started from nothing, the lane's operating point failed at some corners:
    the bandgap core has a second, zero-current state, and the HBT self-heating
    model met NaN on its first guess. The power-up run with parked clocks finds
    the working state, which then starts the lane's own operating point.
    """
    from saptx import raw

    # try each ramp in turn; the kit's HBT self-heating model can meet NaN on a ramp
    plot = None
    for attempt, (ramp, shunt) in enumerate(POWER_UP_TRIES):
        name = f"powerup{attempt}"
        (folder / f"{name}.raw").unlink(missing_ok=True)
        cells = without_self_heating(netlist, folder)
        (folder / f"{name}.sp").write_text(
            powerup_deck(setup, header, cells, ramp, shunt).replace("write powerup.raw", f"write {name}.raw"))
        result = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=folder,
                                stdout=subprocess.DEVNULL)
        if result.returncode == 0 and (folder / f"{name}.raw").is_file():
            candidate = raw.read_raw(folder / f"{name}.raw")
            if candidate.time[-1] >= 0.99 * (ramp + POWER_UP):
                plot = candidate
                print(f"lane: power-up {attempt} settled (ramp {ramp * 1e9:.0f} ns, shunt {shunt})", flush=True)
                break
        print(f"lane: power-up {attempt} failed (ramp {ramp * 1e9:.0f} ns, shunt {shunt}); see {name}.log", flush=True)
    if plot is None:
        raise RuntimeError(f"every power-up attempt failed; see {folder}/powerup*.log")
    lines = []
    for name, values in plot.vectors.items():
        net = name[2:-1] if name.startswith("v(") else name
        if name == "time" or "#" in net or net.startswith("i(") or "_src" in net or "board" in net:
            continue
        lines.append(f".nodeset v({net})={float(values[-1]):.6g}")
    if not any(line.startswith(".nodeset v(xlane.bias)") for line in lines):
        raise RuntimeError("the power-up saved no bias line voltage")
    return lines


def simulate(setup, folder, header, netlist):
    """Write and run the lane deck; return the transient plot and the devices."""
    from saptx import netlist as flat
    from saptx import raw

    devices = stress_devices(header, netlist, folder)
    saved = sorted(set(flat.saved_vectors(devices)) | {
        "v(txp)", "v(txn)", "v(rxp)", "v(rxn)", "v(vdd_lane)", "v(vcc_lane)",
        "v(vdd_board)", "v(vcc_board)", "i(vmeter_vcc)", "i(vmeter_vdd)"})
    print("lane: powering up with the clocks parked", flush=True)
    text = deck(setup, header, netlist, saved, powerup_nodesets(setup, folder, header, netlist))
    (folder / "lane.sp").write_text(text)
    print(f"lane: {len(devices)} stressed devices, {len(saved)} saved vectors, "
          f"{setup.words} words, stop {setup.stop * 1e9:.1f} ns", flush=True)
    if "SPICE_USERINIT_DIR" not in os.environ:
        kit_spiceinit(folder)
    result = subprocess.run(["ngspice", "-b", "lane.sp", "-o", "lane.log"], cwd=folder, stdout=subprocess.DEVNULL)
    log = (folder / "lane.log").read_text(errors="replace")
    if result.returncode != 0 or "rror" in log and "simulation(s) aborted" in log:
        raise RuntimeError(f"ngspice failed on the lane deck (exit {result.returncode}); see {folder / 'lane.log'}")
    return raw.read_raw(folder / "lane.raw", plot="Transient Analysis (linearized)"), devices


def latency_search(settle, sent_count):
    """Whole-bit latencies for which the bits compared after settle were all sent."""
    latest = int(settle / UI)
    earliest = max(0, latest - (sent_count - PRBS7_PERIOD) + 2)
    if earliest > latest:
        raise ValueError(f"{sent_count} bits sent cannot fill a comparison after {settle * 1e9:.2f} ns")
    return {"min_shift": earliest, "max_shift": latest}


def figures(setup, plot, devices):
    """The lane's figures from one transient."""
    from saptx import measure, prbs

    time = plot.time
    sent = prbs.prbs7(setup.seed, 32 * setup.words)
    far = plot["v(rxp)"] - plot["v(rxn)"]
    settle = setup.stop - (PRBS7_PERIOD + 4) * UI
    check = measure.compare_bits(time, far, UI, sent, settle=settle, count=PRBS7_PERIOD,
                                 **latency_search(settle, len(sent)))
    start = check.latency + check.first * UI - UI / 2
    stop = start + PRBS7_PERIOD * UI
    # meters read positive into the lane, a supply's own current reads negative
    supplies = [(plot["v(vcc_board)"], -plot["i(vmeter_vcc)"]), (plot["v(vdd_board)"], -plot["i(vmeter_vdd)"])]
    vce = measure.hbt_vce_max_v(devices, plot)
    lv = measure.lv_mos_vmax_v(devices, plot)
    print(f"lane: latency {check.latency * 1e9:.3f} ns, first compared bit {check.first}", flush=True)
    print(f"lane: largest Vce at {vce.device} ({vce.terminals}); largest lv voltage at {lv.device} ({lv.terminals})")
    return {
        "bit_errors": check.bit_errors,
        "bits_compared": check.bits_compared,
        "eye_height_mv": measure.eye_height_mv(time, far, UI, sent, check),
        "eye_width_ui": measure.eye_width_ui(time, far, UI, sent, check),
        "vdd_bounce_mv": measure.vdd_bounce_mv(time, plot["v(vdd_lane)"], start, stop),
        "hbt_vce_max_v": vce.value,
        "lv_mos_vmax_v": lv.value,
        "energy_pj_per_bit": measure.energy_pj_per_bit(time, supplies, start, stop, UI),
        "simulated_ns": setup.stop * 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the SAPTX lane over one channel at one corner.")
    parser.add_argument("channel", choices=sorted(SETUPS))
    parser.add_argument("--words", type=int, default=7)
    args = parser.parse_args(argv)

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not header or not netlist:
        sys.exit("lane: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner header and the cells")

    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in TRIM_CODES:
        sys.exit(f"lane: no trim code is known for corner {corner!r}")
    setup = SETUPS[args.channel]
    setup.trim_code = TRIM_CODES[corner]
    setup.notes = setup.notes + [f"corner {corner}: trim code {setup.trim_code}"]
    setup.words = args.words
    setup.stop = T0 + args.words * WORD_PERIOD
    plot, devices = simulate(setup, folder, header, netlist)
    for name, value in figures(setup, plot, devices).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
