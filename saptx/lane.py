"""Lane testbench"""

import argparse
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
             / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

UI = 100e-12
WORD_PERIOD = 3.2e-9
PRBS7_PERIOD = 127
# PRBS7's period is odd, so each pattern falls in the other half-rate phase in the next
# period. Two periods show every pattern in both, and wrap onto themselves as the model needs.
COMPARED_BITS = 2 * PRBS7_PERIOD
WORDS = 11
REXT_OHM = 10.0e3

# power-up, then clocks and data in the same transient
RAMP = 100e-9
ENABLE = 120e-9
T0 = 900e-9

# The bench powers up as the product does. The supplies ramp over 100 ns and en rises at 120 ns
# with every segment off. Once the bias has settled, one segment turns on every eight ph0 cycles
# (25.6 ns), the main bank first, then post, then pre, so the sixteenth is on at 734 ns. The
# clocks start at T0.
SEGMENTS_ON = 350e-9
SEGMENT_SPACING = 8 * WORD_PERIOD

# The latches that hold while the clocks are parked start exactly balanced, and regenerate from
# roundoff once the bias line is high enough. At slow_hot those of the 4:2 stage did so about
# 459 ns in, which stopped the power-up with 'Timestep too small'. A bench current into one output
# of each holding latch sets its state from the supply ramp on and is gone 40 ns before T0.
HOLDING_OUTPUTS = ["xser84.c0p", "xser84.c1p", "xser84.c2p", "xser84.c3p",
                   "xser42.aep", "xser42.bep", "xser42.aop", "xser42.bop",
                   "xfinal.e1p", "xfinal.e3p", "xfinal.o1p", "xfinal.o3p"]
SEED_CURRENT = 20e-6
SEED_OFF = 850e-9

# transient settings, chosen by measurement at every corner
MAX_STEP = 2e-9
RAMP_STEP = 0.5e-9
# The last two corners carry the clock start through the duty detector's chopper quad
# at fast_cold, where a landing that ended 0.3 ns before T0 stopped 25 ps after it.
LANDING = (200e-9, 50e-9, 12e-9, 3e-9, 1e-9, 0.3e-9, 0.1e-9, 0.03e-9)
GRID = 4e-12
OPTIONS = "method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 trtol=1"
# KLU ran the power-up and the first word 1.56 to 1.59 times faster than Sparse at typ and slow_hot,
# with the same accepted points and stress figures, and held at all four corners
SOLVERS = {"sparse": "", "klu": "klu "}

# Options loosened once the clocks have run for a word, each at its time after T0. trtol=1 must
# hold through the clock start, and trtol=7 met NaN in the self-heating model later in the data.
# At typ trtol=3 met the same NaN 0.9 ns after the switch, and under KLU trtol=2 met it 13.6 ns
# after, so typ stays at trtol=1. A relaxed run that aborts is repeated without relaxing.
RELAXED = {"typ": ()}
RELAXED_DEFAULT = ((3.2e-9, "trtol=3"),)

PARENTS = ["lane/ser32to8.sp", "lane/ser8to4.sp", "lane/ser4to2.sp", "lane/final_stage.sp",
           "lane/clocks.sp", "lane/tx_output.sp", "lane/lane_top.sp"]

# load on each launched bit in the flip-flop characterisation, the data bus wire estimate
BUS_LOAD = 50e-15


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
    relaxed: tuple = ()
    solver: str = "klu"
    notes: list = field(default_factory=list)


SETUPS = {"long": LaneSetup(channel="channel_long", profile=Profile(pre=0, post=5), dcc_code=0),
          "short": LaneSetup(channel="channel_short", profile=Profile(pre=0, post=2), dcc_code=0)}

# trim code nearest 100 ohm differential at each corner, from benches/output_op.sp, for benches
# that run without the loops
TRIM_CODES = {"typ": 8, "slow_hot": 2, "slow_cold": 5, "fast_cold": 12}

# supply ramps of the standby bench, tried in this order: ramp time and shunt on every node
POWER_UP_TRIES = [(100e-9, None), (100e-9, 1e12), (300e-9, None), (300e-9, 1e12), (1e-6, None), (1e-6, 1e12)]


@dataclass(frozen=True)
class LaunchTiming:
    """Kit flip-flop timing at one corner, from its clock source's 50% point."""
    rise_ps: float
    fall_ps: float
    rise_edge_ps: float
    fall_edge_ps: float
    clock_to_q_rise_ps: float
    clock_to_q_fall_ps: float


def ramped(value):
    """A bench level that rises with the supplies."""
    return f"PWL(0 0 {RAMP:.3e} {value})"


def smooth_wave(period, edge_2080, first_rise, balanced=False):
    """A clock from -1 to 1 as tanh(k sin) with the given 20 to 80% edge, rising through 0 at first_rise.

    It is held at -1 until a quarter period before first_rise, where it joins
    smoothly, or with balanced set, at 0 until first_rise. ngspice places no
    breakpoint on it, so the time step follows the circuit instead of
    restarting small at every corner of a PULSE.
    """
    theta = np.pi * edge_2080 / period
    low, high = 1e-3, 100.0
    for _ in range(100):
        k = (low + high) / 2
        if np.arctanh(0.6 * np.tanh(k)) / k > np.sin(theta):
            low = k
        else:
            high = k
    start, parked = (first_rise, 0) if balanced else (first_rise - period / 4, -1)
    return (f"(time < {start:.6e} ? {parked} : tanh({k:.6f}*sin({2 * np.pi / period:.8e}*(time - {first_rise:.6e})))"
            f"/{np.tanh(k):.8f})")


def cml_clock(name, period, edge_2080):
    """A differential CML clock, 50 ohm per side, parked until T0 and running after it."""
    wave = smooth_wave(period, edge_2080, T0)
    return "\n".join([
        f"V{name}p_dc {name}_dcp 0 {ramped('{vcc-0.25}')}",
        f"V{name}n_dc {name}_dcn 0 {ramped('{vcc}')}",
        f"B{name}p {name}_srcp {name}_dcp V = 0.125*(1 + {wave})",
        f"B{name}n {name}_srcn {name}_dcn V = -0.125*(1 + {wave})",
        f"R{name}p {name}_srcp {name}p 50",
        f"R{name}n {name}_srcn {name}n 50",
    ])


def phase_source(name, first_rise, ground):
    """A 312.5 MHz phase from 0 to vdd with an 80 ps edge, low until its first rise."""
    return f"B{name} {name}_src {ground} V = {{vdd}}*0.5*(1 + {smooth_wave(WORD_PERIOD, 80e-12, first_rise)})"


def cmos_phase(name, quarter, ground="vss_chip"):
    """One 312.5 MHz phase on vdd, 100 ohm source, low until its first edge."""
    return "\n".join([
        phase_source(name, T0 + quarter * WORD_PERIOD / 4, ground),
        f"R{name} {name}_src {name} 100",
    ])


def kit_cell(name):
    """Device lines of one kit standard cell, with its port list."""
    text = KIT_CELLS.read_text()
    match = re.search(rf"^\.subckt {name} (.*?)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise RuntimeError(f"{KIT_CELLS} has no cell {name}")
    return match.group(1).split(), [line for line in match.group(2).splitlines() if line.strip()]


def launch_stage():
    """The kit flip-flop's own output inverters as a subcircuit driven at the slave's output net5.

    Only the bench uses it: it keeps the flop's real drive on d[31:0] at a
    thirtieth of the flop's devices.
    """
    _, lines = kit_cell("sg13g2_dfrbp_1")
    stage = [line for line in lines if line.split()[1].lower() in ("q", "net1")]
    if len(stage) != 4:
        raise RuntimeError(f"expected two output inverters in sg13g2_dfrbp_1, found {len(stage)} devices")
    return "\n".join([".subckt launch_stage net5 Q VDD VSS", *stage, ".ends launch_stage"])


def launch_timing(header, netlist, folder):
    """Clock to net5 and clock to Q of one kit flip-flop at the header's corner.

    The flop's clock is the bench's ph0 source through 100 ohm, loaded like
    the lane's ph0: the lane's own phase buffer and 31 more clock pins
    (2.8 fF each, the kit's typical Liberty). Its output drives the bus wire
    estimate. It captures 0, 1 and 0 on three ph0 edges.
    """
    first = 1e-9
    rise, fall = first + WORD_PERIOD, first + 2 * WORD_PERIOD
    data = (f"PWL(0 0 {rise - WORD_PERIOD / 2:.4e} 0 {rise - WORD_PERIOD / 2 + 100e-12:.4e} {{vdd}} "
            f"{fall - WORD_PERIOD / 2:.4e} {{vdd}} {fall - WORD_PERIOD / 2 + 100e-12:.4e} 0)")
    after = {"rise": rise - 0.2e-9, "fall": fall - 0.2e-9}
    measures = [("net5_rise", "xflop.net5", "vdd/2", "rise"), ("net5_r20", "xflop.net5", "0.2*vdd", "rise"),
                ("net5_r80", "xflop.net5", "0.8*vdd", "rise"), ("net5_fall", "xflop.net5", "vdd/2", "fall"),
                ("net5_f80", "xflop.net5", "0.8*vdd", "fall"), ("net5_f20", "xflop.net5", "0.2*vdd", "fall"),
                ("q_rise", "q", "vdd/2", "rise"), ("q_fall", "q", "vdd/2", "fall")]
    deck = "\n".join([
        "* Kit flip-flop launch timing", f".include {header}", f".include {netlist}", f".include {KIT_CELLS}",
        "Vvdd vdd 0 {vdd}",
        phase_source("ph0", first, "0"), "Rph0 ph0_src ph0 100",
        "Xbuffer ph0 bph0 vdd 0 phase_buffer", "Cbph0 bph0 0 100f", "Cpins ph0 0 87f",
        f"Vd d_src 0 {data}", "Rd d_src d 100",
        "Xflop q qn ph0 d vdd vdd 0 sg13g2_dfrbp_1", f"Cbus q 0 {BUS_LOAD:.3e}",
        *[f".meas tran {name} when v({net})='{level}' {edge}=1 from={after[edge]:.4e}"
          for name, net, level, edge in measures],
        ".tran 1p 8n", ".control", "run", ".endc", ".end", ""])
    (folder / "launch.sp").write_text(deck)
    result, seconds = run_ngspice(folder, "launch")
    log = (folder / "launch.log").read_text(errors="replace")
    times = {}
    for name, *_ in measures:
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
        if result.returncode != 0 or not match:
            raise RuntimeError(f"flip-flop measure {name} failed; see {folder / 'launch.log'}")
        times[name] = float(match.group(1))
    print(f"lane: flip-flop characterisation took {seconds:.1f} CPU s", flush=True)
    return LaunchTiming(
        rise_ps=(times["net5_rise"] - rise) * 1e12, fall_ps=(times["net5_fall"] - fall) * 1e12,
        rise_edge_ps=(times["net5_r80"] - times["net5_r20"]) * 1e12,
        fall_edge_ps=(times["net5_f20"] - times["net5_f80"]) * 1e12,
        clock_to_q_rise_ps=(times["q_rise"] - rise) * 1e12, clock_to_q_fall_ps=(times["q_fall"] - fall) * 1e12)


def launches(bits, words, timing, ground="vss_chip"):
    """Launch stages that take word w on the ph0 edge at T0 + w words, low before T0."""
    lines = [launch_stage()]
    for index in range(32):
        points, level = [(0.0, 0)], 0
        for word in range(words):
            value = int(bits[32 * word + index])
            if value != level:
                delay, edge = ((timing.rise_ps, timing.rise_edge_ps) if value
                               else (timing.fall_ps, timing.fall_edge_ps))
                middle = T0 + word * WORD_PERIOD + delay * 1e-12
                full = edge * 1e-12 / 0.6
                points += [(middle - full / 2, level), (middle + full / 2, value)]
                level = value
        text = " ".join(f"{time:.6e} {'{vdd}' if value else 0}" for time, value in points)
        lines += [f"Vlaunch{index} launch{index} {ground} PWL({text})",
                  f"Xlaunch{index} launch{index} d{index} vdd_lane {ground} launch_stage"]
    return "\n".join(lines)


def segment_order(profile):
    """Enabled segments in the order the logic turns them on: main bank, then post, then pre."""
    order = []
    for bank, count in (("main", profile.main), ("post", profile.post), ("pre", profile.pre)):
        order += [f"{bank}_en{segment}" for segment in range(count)]
    if len(order) != 16 or min(profile.pre, profile.post, profile.main) < 0:
        raise ValueError(f"profile pre {profile.pre}, post {profile.post} does not share out 16 segments")
    return order


def segment_times(profile):
    """Turn-on time of each enabled segment."""
    return {name: SEGMENTS_ON + index * SEGMENT_SPACING for index, name in enumerate(segment_order(profile))}


def segment_enables(profile, ground="vss_chip"):
    """Segment enables from the logic, low through the power-up, each turned on at its time, 100 ohm source."""
    edge = 100e-12
    lines = []
    for name, on in segment_times(profile).items():
        lines += [f"V{name} {name}_src {ground} PWL(0 0 {on:.6e} 0 {on + edge:.6e} {{vdd}})",
                  f"R{name} {name}_src {name} 100"]
    return "\n".join(lines)


def latch_seeds(ground="vss_chip"):
    """Bench currents that pull one output of each holding latch low during the power-up only."""
    edge = 10e-9
    wave = (f"PWL(0 0 {RAMP:.6e} {SEED_CURRENT:.3e} {SEED_OFF:.6e} {SEED_CURRENT:.3e} "
            f"{SEED_OFF + edge:.6e} 0)")
    return "\n".join(f"Iseed_{node.replace('.', '_')} xlane.{node} {ground} {wave}" for node in HOLDING_OUTPUTS)


def enable(ground="vss_chip"):
    """en from the logic, held low until the supplies are up, 100 ohm source."""
    edge = 100e-12
    return "\n".join([f"Ven en_src {ground} PWL(0 0 {ENABLE:.6e} 0 {ENABLE + edge:.6e} {{vdd}})",
                      "Ren en_src en 100"])


def logic_load(stop, power, ground="vss_chip"):
    """The rest of the logic as a ph0-synchronous triangle of charge on the lane's vdd."""
    charge = power / (1.2 * (1 / WORD_PERIOD))
    base = 0.5e-9
    peak = 2 * charge / base
    points = ["0 0"]
    edge = T0
    while edge < stop:
        points += [f"{edge:.6e} 0", f"{edge + base / 2:.6e} {peak:.6e}", f"{edge + base:.6e} 0"]
        edge += WORD_PERIOD
    return f"Ilogic vdd_lane {ground} PWL({' '.join(points)})"


def stepped_ramp(name):
    """A supply ramp written with a corner every RAMP_STEP.

    ngspice lands a time step on every corner and restarts small after it,
    so the step stays short while the rails rise, where the HBTs' self-heating
    model otherwise met NaN, and is free to grow once they are up.
    """
    count = round(RAMP / RAMP_STEP)
    points = ["0 0"] + [f"{RAMP * k / count:.4e} {{{name}*{k / count:.4f}}}" for k in range(1, count + 1)]
    return f"PWL({' '.join(points)})"


def landing():
    """A source with corners closing in on T0, so that the time step shrinks before the clocks start.

    Each corner cuts the step and restarts the integration at first order.
    Stepping straight from the long steps of the quiet bias into the first
    clock edges met NaN in the HBTs' self-heating model at every corner tried.
    """
    corners = [T0 - lead for lead in LANDING if lead < T0 - RAMP]
    points = " ".join(f"{time:.6e} {index % 2}" for index, time in enumerate(corners, 1))
    return f"Vlanding landing 0 PWL(0 0 {points})\nRlanding landing 0 1k"


def rails():
    """Board supplies, four 1 nH package pins per rail into shared on-chip rails, and this lane's meters."""
    lines = [f"Vvcc_board vcc_board 0 {stepped_ramp('vcc')}", f"Vvdd_board vdd_board 0 {stepped_ramp('vdd')}"]
    for pin in range(4):
        for rail, board in (("vcc", "vcc_board"), ("vdd", "vdd_board"), ("vss", "0")):
            lines += [f"Lpkg_{rail}{pin} {board} {rail}_pin{pin} 1n",
                      f"Rpkg_{rail}{pin} {rail}_pin{pin} {rail}_chip 0.1"]
    lines += ["Vmeter_vcc vcc_chip vcc_lane 0", "Vmeter_vdd vdd_chip vdd_lane 0"]
    return "\n".join(lines)


def neighbour_load(index, seed, stop, setup, vdd_dc=5e-3, vcc_dc=74e-3, phase_charge=3.4e-12):
    """One neighbouring lane as bench current sources with this lane's currents and its own PRBS7 seed."""
    from saptx import prbs

    bits = prbs.prbs7(seed, 8 * int((stop - T0) / WORD_PERIOD + 2) * 4)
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
    points = ["0 0", f"{RAMP:.6e} {vdd_dc:.6e}"]
    for time, charge in events:
        peak = vdd_dc + 2 * charge / base
        points += [f"{time:.6e} {vdd_dc:.6e}", f"{time + base / 2:.6e} {peak:.6e}",
                   f"{time + base:.6e} {vdd_dc:.6e}"]
    return "\n".join([
        f"Inbr{index}_vdd vdd_chip vss_chip PWL({' '.join(points)})",
        f"Inbr{index}_vcc vcc_chip vss_chip {ramped(f'{vcc_dc:g}')}",
        f"Xnbr{index}_decap_vdd vdd_chip vss_chip decap units=8",
        f"Xnbr{index}_decap_vcc vcc_chip vss_chip decap units=1",
    ])


def bias_resistor(ground="vss_chip"):
    """The external precision resistor of the absolute bias, with an estimate of its pin's capacitance."""
    return "\n".join([f"Rext rext {ground} {REXT_OHM:g}", f"Cext rext {ground} 2p"])


# zcal and dcd_detector pins, parked during a lane run
LOOP_PORTS = ["rref", "zcal_strobe", "zcal_out", "dcd_chop", "dcd_strobe", "dcd_out",
              "zcal_extend1", "zcal_extend0", "zcal_valid", "dcd_valid"]


def loop_parts(ground="vss_chip"):
    """The 500 ohm reference at rref, the loops' inputs parked low through 100 ohm, a load on each output."""
    lines = [f"Rref rref {ground} 500", f"Cref rref {ground} 2p"]
    lines += [f"Rpark_{pin} {pin} {ground} 100" for pin in ("zcal_strobe", "dcd_chop", "dcd_strobe",
                                                           "zcal_extend1", "zcal_extend0")]
    lines += [f"Cload_{pin} {pin} {ground} 5f" for pin in ("zcal_out", "zcal_valid", "dcd_out", "dcd_valid")]
    return "\n".join(lines)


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


def top_instance(setup, enable="vdd_lane", ground="0", driven=False):
    """The lane under test, with its codes tied to the logic levels that the bench holds.

    With driven set, each enabled segment's enable is its own net, for the
    bench's turn-on sources, and otherwise it is tied to vdd_lane.
    """
    ports = [f"d{index}" for index in range(32)]
    ports += ["ph0", "ph90", "ph180", "ph270", "ck5gp", "ck5gn", "ck2g5p", "ck2g5n", "ck1g25p", "ck1g25n"]
    code = setup.dcc_code & 0x3F
    ports += ["vdd_lane" if code >> bit & 1 else ground for bit in range(5, -1, -1)]
    enables = profile_enables(setup.profile)
    for bank, size in (("pre", 3), ("post", 6), ("main", 16)):
        for segment in range(size - 1, -1, -1):
            name = f"{bank}_en{segment}"
            ports.append((name if driven else "vdd_lane") if enables[name] else ground)
    ports += ["vdd_lane" if setup.trim_code >> bit & 1 else ground for bit in range(3, -1, -1)]
    ports += [enable, "rext"]
    ports += LOOP_PORTS
    ports += ["txp", "txn", "vcc_lane", "vdd_lane", ground]
    return f"Xlane {' '.join(ports)} saptx_lane"


def board(setup, ground="vss_chip"):
    """The lane's own board parts: the bias resistor, the channel and its far-end load."""
    return "\n".join([bias_resistor(ground), loop_parts(ground), f"Xchannel txp txn rxp rxn {setup.channel}",
                      far_end()])


def deck(setup, header, netlist, saved, timing):
    """The whole lane deck for one corner, from the supply ramp to the last bit."""
    from saptx import prbs

    stop = setup.stop
    bits = prbs.prbs7(setup.seed, 32 * setup.words)
    parts = [f"* SAPTX lane over {setup.channel}", f".include {header}", f".include {netlist}"]
    parts += [f".include {ROOT / path}" for path in PARENTS + [f"lane/{setup.channel}.sp"]]
    parts += ["", "* " + "\n* ".join(setup.notes), "", rails(), "",
              cml_clock("ck5g", 200e-12, 25e-12), cml_clock("ck2g5", 400e-12, 40e-12),
              cml_clock("ck1g25", 800e-12, 40e-12)]
    parts += [cmos_phase(name, quarter) for quarter, name in enumerate(["ph0", "ph90", "ph180", "ph270"])]
    parts += [launches(bits, setup.words, timing), logic_load(stop, setup.logic_power_w), enable(), "",
              segment_enables(setup.profile), latch_seeds(), "",
              top_instance(setup, enable="en", ground="vss_chip", driven=True), board(setup), ""]
    parts += [neighbour_load(index, seed, stop, setup) for index, seed in enumerate(setup.neighbour_seeds)]
    # save every accepted point from 0, for the stress figures
    parts += [landing(), "", f".options {SOLVERS[setup.solver]}{OPTIONS}", f".save {' '.join(saved)}",
              f".tran {GRID:.3e} {stop:.6e} 0 {MAX_STEP:.3e} uic",
              ".control", "set filetype=binary", *relaxed_run(setup.relaxed), "rusage all", "write lane.raw",
              ".endc", ".end"]
    return "\n".join(parts) + "\n"


def relaxed_run(relaxed):
    """Control lines that run the transient and loosen its options at each given time after T0.

    ngspice applies an option changed while a run is paused from the next
    step on. A paused stop condition stays true, so it is deleted before the
    run resumes.
    """
    lines = []
    for after, options in relaxed:
        lines += [f"stop when time > {T0 + after:.6e}", "run" if not lines else "resume", "delete all",
                  f"option {options}"]
    return lines + ["resume" if lines else "run"]


def corner_bench(name):
    """The corner header, the cells, the run folder and the corner of a command bench run by signoff."""
    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not header or not cells or corner not in TRIM_CODES:
        sys.exit(f"{name}: SIGNOFF_HEADER, SIGNOFF_NETLIST and a known SIGNOFF_CORNER are needed")
    return header, cells, folder, corner


def kit_spiceinit(folder):
    """A start-up file for a run outside signoff, with the kit's OSDI models and one thread."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def own_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(folder, name):
    """Run one deck in batch mode; return the result and its CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=folder,
                            stdout=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return result, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def stress_top(netlist, folder, ground="0", driven=False):
    top = folder / "stress_top.sp"
    parents = "\n".join(f".include {ROOT / path}" for path in PARENTS)
    top.write_text(f"* stress view\n.include {netlist}\n{parents}\n"
                   + top_instance(SETUPS["long"], ground=ground, driven=driven) + "\n.end\n")
    return top


def stress_devices(header, netlist, folder, ground="0", driven=False):
    """Every npn13G2 and sg13_lv device of the lane, with its nets as the lane deck names them."""
    from saptx import netlist as flat

    return flat.flatten(str(stress_top(netlist, folder, ground, driven)), title=True)


def ffe_emitters(netlist, folder):
    """Emitter-current vectors of every npn13G2 inside the FFE segments."""
    from saptx import netlist as flat

    subcircuits, _, _ = flat.parse(flat.read_lines(netlist))
    if "ffe_segment" not in subcircuits:
        raise RuntimeError(f"{netlist} has no ffe_segment")
    segment = subcircuits["ffe_segment"]
    pairs = [name for name, _, cell, _ in segment.instances if cell in flat.HBT]
    others = flat.KIT_OTHERS | set(flat.HBT) | set(flat.LV_MOS)
    segments = flat.flatten(str(stress_top(netlist, folder)), leaves={"ffe_segment": segment.ports},
                            others=others, title=True)
    if not segments or not pairs:
        raise RuntimeError("the lane holds no FFE segment with an npn13G2")
    return [f"@q.{each.name}.{pair}.qnpn13g2[ie]" for each in segments for pair in pairs]


def without_self_heating(netlist, folder):
    """A copy of the cells with every npn13G2 instance's self-heating turned off, for decks that need no heat."""
    text = Path(netlist).read_text()
    lines = [line + " selft=0" if re.match(r"(?i)^x\S*\s.*\bnpn13g2\b", line) else line
             for line in text.split("\n")]
    if not any(line.endswith(" selft=0") for line in lines):
        raise RuntimeError(f"{netlist} has no npn13G2 instance to change")
    path = folder / "cells_ramp.spice"
    path.write_text("\n".join(lines))
    return path


def abort_time(log):
    """The time of the first time-step failure in an ngspice log, or None if it reports none."""
    found = re.search(r"Timestep too small; time = ([-+0-9.eE]+)", log)
    return float(found.group(1)) if found else None


def rerun(setup, folder, kept, header, netlist, saved, timing):
    """Keep the last log as lane_KEPT.log and run the deck again with the setup as it now stands."""
    os.replace(folder / "lane.log", folder / f"lane_{kept}.log")
    (folder / "lane.sp").write_text(deck(setup, header, netlist, saved, timing))
    (folder / "lane.raw").unlink(missing_ok=True)
    result, seconds = run_ngspice(folder, "lane")
    log = (folder / "lane.log").read_text(errors="replace")
    print(f"lane: the repeated transient took {seconds:.0f} CPU s", flush=True)
    return result, seconds, re.search(r"simulation(\(s\))? aborted", log)


def simulate(setup, folder, header, netlist):
    """Write and run the lane deck; return the plot, the devices, the FFE vectors and the CPU time."""
    from saptx import netlist as flat
    from saptx import raw

    if "SPICE_USERINIT_DIR" not in os.environ:
        kit_spiceinit(folder)

    # characterise the launching flip-flop at this corner
    timing = launch_timing(header, netlist, folder)
    print(f"lane: kit flip-flop clock to Q {timing.clock_to_q_rise_ps:.1f} ps rising, "
          f"{timing.clock_to_q_fall_ps:.1f} ps falling; net5 at {timing.rise_ps:.1f} and {timing.fall_ps:.1f} ps, "
          f"edges {timing.rise_edge_ps:.1f} and {timing.fall_edge_ps:.1f} ps", flush=True)

    # write the deck
    devices = stress_devices(header, netlist, folder, ground="vss_chip", driven=True)
    emitters = ffe_emitters(netlist, folder)
    saved = sorted(set(flat.saved_vectors(devices)) | set(emitters) | {
        "v(txp)", "v(txn)", "v(rxp)", "v(rxn)", "v(vdd_lane)", "v(vcc_lane)", "v(vss_chip)",
        "v(vdd_board)", "v(vcc_board)", "i(vmeter_vcc)", "i(vmeter_vdd)"})
    (folder / "lane.sp").write_text(deck(setup, header, netlist, saved, timing))
    last = max(segment_times(setup.profile).values())
    print(f"lane: {len(devices)} stressed devices, {len(saved)} saved vectors, {setup.words} words; "
          f"supplies ramp over {RAMP * 1e9:.0f} ns, segments on from {SEGMENTS_ON * 1e9:.0f} to "
          f"{last * 1e9:.0f} ns, clocks start at {T0 * 1e9:.0f} ns, stop {setup.stop * 1e9:.1f} ns, "
          f"{setup.solver} solver", flush=True)

    # run from the supply ramp to the last bit
    (folder / "lane.raw").unlink(missing_ok=True)
    result, seconds = run_ngspice(folder, "lane")
    log = (folder / "lane.log").read_text(errors="replace")
    print(f"lane: transient took {seconds:.0f} CPU s", flush=True)
    aborted = re.search(r"simulation(\(s\))? aborted", log)

    # repeat an aborted relaxed run with trtol=1 throughout, unless it stopped before the
    # first loosening, where the repeat would be the same run
    stopped = abort_time(log) if aborted else None
    if setup.relaxed and stopped is not None and stopped < T0 + setup.relaxed[0][0]:
        print(f"lane: the run aborted at {stopped * 1e9:.3f} ns, before the options were loosened, "
              "so it is not repeated with trtol=1", flush=True)
        setup.relaxed = ()
    if aborted and setup.relaxed:
        print("lane: the relaxed run aborted (kept as lane_relaxed.log); repeating it with trtol=1 throughout",
              flush=True)
        setup.relaxed = ()
        result, again, aborted = rerun(setup, folder, "relaxed", header, netlist, saved, timing)
        seconds += again

    # repeat a run that still aborts under KLU with Sparse
    if aborted and setup.solver == "klu":
        print("lane: the KLU run aborted (kept as lane_klu.log); repeating it with Sparse", flush=True)
        setup.solver = "sparse"
        result, again, aborted = rerun(setup, folder, "klu", header, netlist, saved, timing)
        seconds += again
    if result.returncode != 0 or not (folder / "lane.raw").is_file() or aborted:
        raise RuntimeError(f"ngspice failed on the lane deck (exit {result.returncode}); see {folder / 'lane.log'}")
    size = (folder / "lane.raw").stat().st_size
    before = own_cpu()
    plot = raw.read_raw(folder / "lane.raw")
    print(f"lane: raw file {size / 1e6:.0f} MB, {len(plot.time)} accepted points, read in "
          f"{own_cpu() - before:.1f} CPU s", flush=True)
    if plot.time[-1] < 0.999 * setup.stop:
        raise RuntimeError(f"the lane stopped at {plot.time[-1] * 1e9:.2f} ns; see {folder / 'lane.log'}")
    return plot, devices, emitters, seconds


def latency_search(settle, sent_count):
    """Whole-bit latencies for which the bits compared after settle were all sent."""
    latest = int(settle / UI)
    earliest = max(0, latest - (sent_count - COMPARED_BITS) + 2)
    if earliest > latest:
        raise ValueError(f"{sent_count} bits sent cannot fill a comparison after {settle * 1e9:.2f} ns")
    return {"min_shift": earliest, "max_shift": latest}


def within(vectors, start, stop):
    """The vectors at the time points from start to stop."""
    inside = (vectors["time"] >= start) & (vectors["time"] <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return {name: values[inside] for name, values in vectors.items()}


# stress groups, by instance under the lane top
BLOCK_GROUPS = {"xbias": "bias", "xdecap_vdd": "bias", "xdecap_vcc": "bias", "xclocks": "clocks",
                "xdcd": "clocks", "xfront": "front end", "xser84": "serialiser", "xser42": "serialiser",
                "xfinal": "final stage", "xpd_pre": "predrivers", "xpd_main": "predrivers",
                "xpd_post": "predrivers", "xout": "output", "xzcal": "impedance loop",
                "xpad_rref": "impedance loop"}


def block_group(device):
    """The block group of a device named by its path from the lane deck's top."""
    parts = device.lower().split(".")
    if len(parts) < 3 or parts[0] != "xlane":
        raise ValueError(f"{device} is not a device inside xlane")
    return BLOCK_GROUPS.get(parts[1], parts[1])


def stress(devices, vectors):
    """Each stress figure's worst device over every saved point, and the worst of each block group."""
    from saptx import measure

    before = own_cpu()
    results = {}
    for figure, (cells, pairs) in measure.STRESS.items():
        worsts = measure.device_worsts(devices, vectors, cells, pairs)
        results[figure] = (measure.largest(worsts), measure.largest_by_group(worsts, block_group))
    print(f"lane: stress over {len(vectors['time'])} points took {own_cpu() - before:.1f} CPU s", flush=True)
    return results


def report_stress(results):
    for figure, (worst, groups) in results.items():
        first, second = worst.terminals
        print(f"lane: {figure} {worst.value:.3f} V at {worst.device} ({first} to {second}) at "
              f"{worst.time * 1e9:.2f} ns", flush=True)
        for group, each in sorted(groups.items(), key=lambda item: -item[1].value):
            first, second = each.terminals
            print(f"lane:   {group:15s} {each.value:7.3f} V at {each.device} ({first} to {second}) at "
                  f"{each.time * 1e9:.2f} ns", flush=True)


def data_span(vectors, names, start, stop, step=GRID):
    """The named vectors interpolated onto a uniform grid from start to stop."""
    time = np.asarray(vectors["time"], dtype=float)
    if time[0] > start or time[-1] < stop - step / 2:
        raise ValueError(f"the run covers {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                         f"not {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    if np.any(np.diff(time) < 0):
        raise ValueError("the run's time runs backwards")
    grid = start + np.arange(int(round((stop - start) / step)) + 1) * step
    grid = grid[grid <= time[-1]]
    span = {"time": grid}
    for name in names:
        if name not in vectors:
            raise KeyError(f"vector {name} was not saved")
        span[name] = np.interp(grid, time, vectors[name])
    return span


def figures(setup, plot, devices, emitters):
    """The lane's figures from one transient."""
    from saptx import measure, prbs

    # stress over the whole run, power-up included
    results = stress(devices, plot.vectors)
    report_stress(results)

    # interpolate the data span, timed from T0 where data is launched
    currents = [f"i({name})" for name in emitters]
    names = ["v(rxp)", "v(rxn)", "v(vdd_lane)", "v(vss_chip)", "v(vcc_board)", "v(vdd_board)",
             "i(vmeter_vcc)", "i(vmeter_vdd)", *currents]
    span = data_span(plot.vectors, names, T0, setup.stop)
    time = span["time"] - T0
    sent = prbs.prbs7(setup.seed, 32 * setup.words)
    far = span["v(rxp)"] - span["v(rxn)"]
    settle = setup.stop - T0 - (COMPARED_BITS + 4) * UI
    check = measure.compare_bits(time, far, UI, sent, settle=settle, count=COMPARED_BITS,
                                 **latency_search(settle, len(sent)))
    start = check.latency + check.first * UI - UI / 2
    stop = start + COMPARED_BITS * UI
    print(f"lane: latency {check.latency * 1e9:.3f} ns, first compared bit {check.first}", flush=True)

    # meters read positive into the lane, a supply's own current reads negative
    supplies = [(span["v(vcc_board)"], -span["i(vmeter_vcc)"]), (span["v(vdd_board)"], -span["i(vmeter_vdd)"])]
    rail = span["v(vdd_lane)"] - span["v(vss_chip)"]
    return check, {
        "bit_errors": check.bit_errors,
        "bits_compared": check.bits_compared,
        "eye_height_mv": measure.eye_height_mv(time, far, UI, sent, check),
        "eye_width_ui": measure.eye_width_ui(time, far, UI, sent, check),
        "vdd_bounce_mv": measure.vdd_bounce_mv(time, rail, start, stop),
        "hbt_vce_max_v": results["hbt_vce_max_v"][0].value,
        "hbt_vbc_max_v": results["hbt_vbc_max_v"][0].value,
        "lv_mos_vmax_v": results["lv_mos_vmax_v"][0].value,
        "ffe_current_ma": measure.ffe_current_ma(time, [span[name] for name in currents], start, stop),
        "energy_pj_per_bit": measure.energy_pj_per_bit(time, supplies, start, stop, UI),
    }


def loop_setup(setup, channel, corner, header, netlist, folder):
    """Take the trim and dcc codes that the logic finds on this corner's loop models, and the reset profile."""
    from saptx import logic, loops

    codes = loops.corner_codes(header, netlist, folder)
    pre, post = logic.PROFILES[channel]
    setup.trim_code, setup.dcc_code = int(codes["trim_code"]), int(codes["dcc_code"])
    setup.profile = Profile(pre=pre, post=post)
    setup.notes = [f"corner {corner}: trim code {setup.trim_code} and dcc code {setup.dcc_code:+d}, found by the "
                   "logic on this corner's zcal and dcd_detector models (saptx.loops.corner_codes)",
                   f"profile pre {pre}, post {post}: the register block's {channel} reset profile"]
    print(f"lane: trim code {setup.trim_code}, dcc code {setup.dcc_code:+d}, profile pre {pre}, post {post}",
          flush=True)


def offset_code(setup, offset):
    """Move the dcc code from the loop's by offset steps, so that the clock runs with a duty residual."""
    code = setup.dcc_code + offset
    if not -32 <= code <= 31:
        raise ValueError(f"dcc code {setup.dcc_code:+d} moved by {offset:+d} leaves -32 to 31")
    setup.notes.append(f"dcc code moved by {offset:+d} from the loop's {setup.dcc_code:+d} to {code:+d}, "
                       "for a duty residual")
    print(f"lane: {setup.notes[-1]}", flush=True)
    setup.dcc_code = code


def model_error_pct(setup, channel, corner, check, eye_height_mv, header, netlist, folder):
    """The model's exact-bit eye against the lane's, from this corner's own tap pulses at the lane's codes.

    The serialiser sends each word's bit 0 on the even stream, so a sent bit's
    index gives its parity.
    """
    from saptx import model, prbs, pulses

    bits = prbs.prbs7(setup.seed, 32 * setup.words)[check.first:check.first + check.bits_compared]
    found, _ = pulses.mux_pulses(header, netlist, folder, setup.trim_code, setup.dcc_code)
    measured = pulses.tap_pulses(header, netlist, folder, channel, found, trim_code=setup.trim_code, corner=corner)
    return model.lane_agreement(measured, (setup.profile.pre, setup.profile.post), bits, eye_height_mv,
                                first_parity=check.first % 2)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the SAPTX lane over one channel at one corner.")
    parser.add_argument("channel", choices=sorted(SETUPS))
    parser.add_argument("--words", type=int, default=WORDS)
    parser.add_argument("--power-up", action="store_true",
                        help="stop one word after T0 and print the stress figures only")
    parser.add_argument("--solver", choices=sorted(SOLVERS), default="klu")
    parser.add_argument("--dcc-offset", type=int, default=0,
                        help="move the dcc code this many steps from the one the loop finds, for a duty residual")
    args = parser.parse_args(argv)

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not header or not netlist or not corner:
        sys.exit("lane: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER must name the corner header, "
                 "the cells and the corner")
    if "SPICE_USERINIT_DIR" not in os.environ:
        kit_spiceinit(folder)

    # run the loops, then the lane from the supply ramp to the last bit
    setup = SETUPS[args.channel]
    loop_setup(setup, args.channel, corner, header, netlist, folder)
    if args.dcc_offset:
        offset_code(setup, args.dcc_offset)
    setup.words = 1 if args.power_up else args.words
    setup.stop = T0 + setup.words * WORD_PERIOD
    setup.relaxed = () if args.power_up else RELAXED.get(corner, RELAXED_DEFAULT)
    setup.solver = args.solver
    plot, devices, emitters, seconds = simulate(setup, folder, header, netlist)

    # report the power-up's stress alone
    if args.power_up:
        results = stress(devices, plot.vectors)
        report_stress(results)
        for figure, (worst, _) in results.items():
            print(f"{figure} = {worst.value:.6g}", flush=True)
        print(f"simulated_ns = {setup.stop * 1e9:.6g}", flush=True)
        print(f"transient_cpu_s = {seconds:.6g}", flush=True)
        return

    check, values = figures(setup, plot, devices, emitters)
    for name, value in values.items():
        print(f"{name} = {value:.6g}", flush=True)
    print(f"simulated_ns = {setup.stop * 1e9:.6g}", flush=True)

    # compare with the model on this corner's own pulses
    # A closed eye has no height to compare, so the figure is left out and its row reads as not measured.
    if values["eye_height_mv"] > 0:
        error = model_error_pct(setup, args.channel, corner, check, values["eye_height_mv"], header, netlist, folder)
        print(f"model_error_pct = {error:.6g}")
    else:
        print(f"lane: eye closed ({values['eye_height_mv']:.1f} mV), so model_error_pct is not measured", flush=True)
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(each.ru_utime + each.ru_stime for each in usage):.6g}")


if __name__ == "__main__":
    main()
