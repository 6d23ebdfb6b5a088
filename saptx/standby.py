"""Lane stress with the bias disabled"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from saptx import lane, measure, netlist

RAMP = 100e-9
SETTLE = 200e-9
STOP = 300e-9


def deck(setup, header, cells, saved):
    """The lane at DC with en low, its inputs parked and its pads into the far-end load."""
    kit_cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    parts = ["* SAPTX lane with the bias disabled", f".include {header}", f".include {cells}", f".include {kit_cells}"]
    parts += [f".include {lane.ROOT / path}" for path in lane.PARENTS + [f"lane/{setup.channel}.sp"]]
    # ramp the supplies, because many nodes float with the bias off and the
    # operating point alone does not converge
    parts += [f"Vvcc vcc_lane 0 PWL(0 0 {RAMP:.3e} {{vcc}})", f"Vvdd vdd_lane 0 PWL(0 0 {RAMP:.3e} {{vdd}})"]

    # park the clocks at their idle CML levels and the phases and data low
    for clock in ("ck5g", "ck2g5", "ck1g25"):
        parts += [f"V{clock}p {clock}_srcp 0 {{vcc-0.25}}", f"R{clock}p {clock}_srcp {clock}p 50",
                  f"V{clock}n {clock}_srcn 0 {{vcc}}", f"R{clock}n {clock}_srcn {clock}n 50"]
    for phase in ("ph0", "ph90", "ph180", "ph270"):
        parts += [f"R{phase} {phase} 0 100"]
    parts += [f"Rd{index} d{index} 0 100" for index in range(32)]

    parts += [lane.top_instance(setup, enable="0"), f"Xchannel txp txn rxp rxn {setup.channel}", lane.far_end()]
    # give floating nodes a leakage path; with the bias off many nodes are held only
    # by junction leakage, and the HBT self-heating model returned NaN without it
    parts += [".options method=gear rshunt=1e12"]
    parts += [f".save {' '.join(saved)}", f".tran 1n {STOP:.3e}", ".control", "set filetype=binary", "run",
              "write standby.raw", ".endc", ".end"]
    return "\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Device stress of the lane with the bias disabled.")
    parser.parse_args(argv)
    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not header or not cells or corner not in lane.TRIM_CODES:
        sys.exit("standby: SIGNOFF_HEADER, SIGNOFF_NETLIST and a known SIGNOFF_CORNER are needed")

    # list the stressed devices and save their nets
    setup = lane.SETUPS["long"]
    setup.trim_code = lane.TRIM_CODES[corner]
    devices = lane.stress_devices(header, cells, folder)
    saved = sorted(set(netlist.saved_vectors(devices)))
    (folder / "standby.sp").write_text(deck(setup, header, cells, saved))
    print(f"standby: {len(devices)} stressed devices at {corner}, en low", flush=True)

    # run the operating point
    if "SPICE_USERINIT_DIR" not in os.environ:
        lane.kit_spiceinit(folder)
    result = subprocess.run(["ngspice", "-b", "standby.sp", "-o", "standby.log"], cwd=folder,
                            stdout=subprocess.DEVNULL)
    if result.returncode != 0 or not (folder / "standby.raw").is_file():
        sys.exit(f"standby: ngspice failed (exit {result.returncode}); see {folder / 'standby.log'}")

    from saptx import raw
    # judge the settled standby state, after the supplies have ramped
    plot = raw.read_raw(folder / "standby.raw")
    settled = plot.time >= SETTLE
    if np.count_nonzero(settled) < 2:
        sys.exit("standby: the run did not reach its settled window")
    state = {name: values[settled] for name, values in plot.vectors.items()}
    vce = measure.hbt_vce_max_v(devices, state)
    lv = measure.lv_mos_vmax_v(devices, state)
    print(f"standby: largest Vce at {vce.device}; largest sg13_lv voltage at {lv.device} {lv.terminals}")
    print(f"hbt_vce_max_v = {vce.value:.6g}")
    print(f"lv_mos_vmax_v = {lv.value:.6g}")


if __name__ == "__main__":
    main()
