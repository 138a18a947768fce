#!/usr/bin/env python3
"""gm/ID tables of the sky130 core devices from ngspice DC sweeps.

Usage: python3 scripts/gmid.py OUTPUT_FOLDER
Writes one CSV file per device, length and corner.
"""

import os
import subprocess
import sys
import tempfile

import numpy as np

PDK = os.environ.get("PDK_ROOT", "/opt/pdk") + "/sky130A/libs.tech/combined"
WIDTH = 5.0
VDS = 0.4
DEVICES = {
    "nfet_01v8": (+1, [0.15, 0.5, 1.0, 2.0]),
    "nfet_01v8_lvt": (+1, [0.15, 0.5, 1.0, 2.0]),
    "pfet_01v8": (-1, [0.15, 0.5, 1.0, 2.0]),
    "pfet_01v8_lvt": (-1, [0.35, 0.5, 1.0, 2.0]),
}
CORNERS = {"tt_27c": ("tt", 27), "ss_0c": ("ss", 0)}

DECK = """gmid sweep
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {pdk}/continuous/parameters_fet_{process}.spice
.include {pdk}/continuous/parameters_res_nom.spice
.include {pdk}/continuous/parameters_cap_nom.spice
.include {pdk}/continuous/models_global.spice
.include {pdk}/continuous/models_fet.spice
.temp {temp}
vd d 0 {vds}
vg g 0 0
xm d g 0 0 sky130_fd_pr__{device} w={w} l={l} ad={area} as={area} pd={perimeter} ps={perimeter}
.control
set num_threads=1
save v(g) i(vd) {m}[gm] {m}[gds] {m}[cgg]
dc vg 0 {vstop} {vstep}
wrdata {out} v(g) i(vd) {m}[gm] {m}[gds] {m}[cgg]
.endc
.end
"""


def sweep(device, sign, length, process, temp, folder):
    out = os.path.join(folder, "sweep.txt")
    deck = DECK.format(
        pdk=PDK, process=process, temp=temp, vds=sign * VDS, device=device,
        w=WIDTH, l=length, area=0.29 * WIDTH, perimeter=2 * (WIDTH + 0.29),
        m=f"@m.xm.msky130_fd_pr__{device}", vstop=sign * 1.8, vstep=sign * 0.01,
        out=out)
    path = os.path.join(folder, "sweep.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    if os.path.exists(out):
        os.remove(out)
    run = subprocess.run(["ngspice", "-b", path], cwd=folder,
                         capture_output=True, text=True)
    if run.returncode != 0 or not os.path.exists(out):
        sys.exit(f"ngspice failed on {device} L={length} {process}:\n"
                 f"{run.stdout[-2000:]}{run.stderr[-2000:]}")
    data = np.loadtxt(out, ndmin=2)
    if data.shape[0] < 100 or data.shape[1] != 10:
        sys.exit(f"ngspice printed {data.shape} values for {device} L={length} {process}")

    # wrdata repeats the sweep before every column
    vgs = np.abs(data[:, 0])
    current = np.abs(data[:, 3])
    gm, gds, cgg = np.abs(data[:, 5]), np.abs(data[:, 7]), np.abs(data[:, 9])
    keep = (vgs >= 0.1) & (current > 1e-12)
    if not np.all(np.isfinite(data)) or keep.sum() < 50:
        sys.exit(f"unusable sweep for {device} L={length} {process}")
    return np.column_stack([
        vgs[keep],
        gm[keep] / current[keep],
        current[keep] / WIDTH,
        gm[keep] / gds[keep],
        gm[keep] / (2 * np.pi * cgg[keep]) / 1e9,
    ])


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: gmid.py OUTPUT_FOLDER")
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    with tempfile.TemporaryDirectory() as work:
        for device, (sign, lengths) in DEVICES.items():
            for length in lengths:
                for corner, (process, temp) in CORNERS.items():
                    table = sweep(device, sign, length, process, temp, work)
                    name = f"{device}_l{length:g}_{corner}.csv"
                    np.savetxt(os.path.join(folder, name), table, delimiter=",",
                               fmt="%.5g", comments="",
                               header="vgs_v,gm_id_per_v,id_w_a_per_um,gm_gds,ft_ghz")
    print(f"wrote {len(os.listdir(folder))} tables to {folder}")


if __name__ == "__main__":
    main()
