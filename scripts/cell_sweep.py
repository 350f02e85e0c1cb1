#!/usr/bin/env python3
# =============================================================================
# cell_sweep.py    bit-cell sizing sweep for the design chart
# =============================================================================

import csv
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from itertools import product
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from alyra import butterfly, chart, discharge  # noqa: E402

OUT = ROOT / "build" / "sweep"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

ACCESS_W    = (0.15, 0.20, 0.30, 0.40)             # um
PULL_DOWN_W = (0.20, 0.30, 0.40, 0.50, 0.60, 0.80) # um
LENGTH      = 0.13                                 # um, both devices

TYPICAL     = ("tt", 1.2, 27)
READ_AT     = [("sf", 1.08, -40), ("fs", 1.08, -40), *((process, 1.08, 105) for process in ("tt", "ss", "ff", "sf", "fs"))]
WRITE_AT    = [("sf", 1.08, -40), ("ss", 1.08, -40)]
SEEDS       = range(1, 11)
JOBS        = 2

FIT_W       = 0.30                                 # um, device for K', VT, gamma
FIT_FROM    = 0.5                                  # V, lowest VDS in the fit
CHECK_LOAD  = 12e-15                               # F, single-device discharge check

# -----------------------------------------------------------------------------
# Device curves
# -----------------------------------------------------------------------------
# Output curve at VGS = VDD and transfer curve at VDS = VDD of one device,
# and the same device alone discharging CHECK_LOAD, as a check of the fit.
DEVICE_DECK = f"""
.param ad_fit={FIT_W * 0.34}p pd_fit={2 * (FIT_W + 0.34)}u
vg g 0 1.2
vdrain d 0 1.2
xfit d g 0 0 sg13_lv_nmos w={FIT_W}u l={LENGTH}u as=ad_fit ad=ad_fit ps=pd_fit pd=pd_fit
vstep step 0 pulse(0 1.2 100p 1p 1p 2n 4n)
xcheck node step 0 0 sg13_lv_nmos w={FIT_W}u l={LENGTH}u as=ad_fit ad=ad_fit ps=pd_fit pd=pd_fit
cnode node 0 {CHECK_LOAD}
.ic v(node)=1.2
.control
set wr_singlescale
set wr_vecnames
dc vdrain 0 1.2 0.01
wrdata device_output.txt v(g) v(d) i(vdrain)
dc vg 0.3 1.2 0.01
wrdata device_transfer.txt v(g) v(d) i(vdrain)
tran 1p 1n
meas tran t_single trig v(step) val=0.6 rise=1 targ v(node) val=0.6 fall=1
.endc
"""

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"no such command|unable to open|undefined parameter|failed!", re.I | re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?=\s|$)", re.M)


def deck_body(path):
    """A deck without its title and .end, with $ROOT filled in."""
    lines = path.read_text().replace("$ROOT", str(ROOT)).split("\n")[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def sweep_cell():
    """The sweep copy of the cell from cell_sweep.sp, under the name alyra_cell."""
    text = (ROOT / "benches" / "cell_sweep.sp").read_text()
    cell = re.search(r"^\.subckt sweep_cell .*?^\.ends", text, re.S | re.M)[0]
    return cell.replace(".subckt sweep_cell", ".subckt alyra_cell", 1)


def header(process, vdd, temp, seed):
    section = f"mos_{process}" + ("_mismatch" if seed else "")
    return "\n".join([f".lib {MODELS / 'cornerMOSlv.lib'} {section}",
                      f".option seed={seed or 1}", f".temp {temp}", f".param vdd={vdd}"])


def write_spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    (OUT / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(name, body, where, sizes=None, seed=None, extra=""):
    """Run one deck in its own folder, and return its figures."""
    folder = OUT / "runs" / name
    folder.mkdir(parents=True, exist_ok=True)
    params = f".param access_w={sizes[0]} pull_down_w={sizes[1]}" if sizes else ""
    deck = "\n".join([f"* {name}", header(*where, seed), extra, body, params, ".end", ""])
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(OUT)}, timeout=300)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode or ERROR.search(log):
        found = ERROR.search(log)
        raise RuntimeError(f"{name}: ngspice failed ({found[0] if found else done.returncode}); see {folder}/run.log")
    return folder, {key.lower(): float(value) for key, value in FIGURE.findall(log)}


# -----------------------------------------------------------------------------
# Steps
# -----------------------------------------------------------------------------

def extract_device():
    folder, figures = simulate("device", DEVICE_DECK, TYPICAL)
    v_gs, v_ds, current = discharge.read_device_curve(folder / "device_output.txt")
    transfer_v_gs, _, transfer_current = discharge.read_device_curve(folder / "device_transfer.txt")
    v_t = discharge.threshold(transfer_v_gs, transfer_current)

    # K' and gamma only from the swing that the bitline discharge covers
    keep = v_ds >= FIT_FROM
    device, error = discharge.fit_device(FIT_W / LENGTH, v_gs[keep], v_ds[keep], current[keep], [v_t])

    beta = device.k_prime * FIT_W / LENGTH
    model = discharge.t_total(beta, CHECK_LOAD, 1.2, 1.2, device.v_t, device.gamma)
    return {"k_prime": device.k_prime, "v_t": device.v_t, "gamma": device.gamma, "fit_error": error,
            "check_w_over_l": FIT_W / LENGTH, "check_load": CHECK_LOAD,
            "check_simulated": figures["t_single"], "check_model": model}


def read_time(sizes):
    name = f"read_time_{sizes[0]:.2f}_{sizes[1]:.2f}"
    _, figures = simulate(name, deck_body(ROOT / "benches" / "cell_sweep.sp"), TYPICAL, sizes)
    if figures["q_before"] > 0.1:
        raise RuntimeError(f"{name}: the cell did not start holding 0")
    return figures["t_read"], figures["c_load"]


def margin(bench, sizes, where, seed):
    name = f"{bench}_{sizes[0]:.2f}_{sizes[1]:.2f}_{where[0]}_{where[2]}_{seed}"
    folder, figures = simulate(name, deck_body(ROOT / "benches" / f"{bench}.sp"), where, sizes, seed, sweep_cell())
    if bench == "read_margin":
        return 1e3 * butterfly.noise_margin(folder)[0]
    return figures["margin_mv"]


def statistics(values):
    values = np.asarray(values)
    return float(values.mean()), float(values.std(ddof=1))


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    write_spiceinit()
    grid = list(product(ACCESS_W, PULL_DOWN_W))

    device = extract_device()
    (OUT / "device.json").write_text(json.dumps(device, indent=2) + "\n")
    print(f"K' {device['k_prime'] * 1e6:.1f} uA/V2, VT {device['v_t']:.3f} V, gamma {device['gamma']:.3f} /V, "
          f"fit error {100 * device['fit_error']:.1f}%")

    jobs = [("read_margin", sizes, where, seed) for sizes in grid for where in READ_AT for seed in SEEDS]
    jobs += [("write_margin", sizes, where, seed) for sizes in grid for where in WRITE_AT for seed in SEEDS]
    with ThreadPoolExecutor(JOBS) as pool:
        times = list(pool.map(read_time, grid))
        margins = list(pool.map(lambda job: margin(*job), jobs))

    with open(OUT / "samples.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["bench", "access_w", "pull_down_w", "process", "vdd", "temp", "seed", "margin_mv"])
        for (bench, sizes, where, seed), value in zip(jobs, margins):
            writer.writerow([bench, *sizes, *where, seed, f"{value:.2f}"])

    rows = []
    for sizes, (t_read, c_load) in zip(grid, times):
        read = {where: statistics([value for (bench, at, spot, _), value in zip(jobs, margins)
                                   if bench == "read_margin" and at == sizes and spot == where]) for where in READ_AT}
        worst = min(read, key=lambda where: read[where][0] - 3 * read[where][1])
        write = {where: statistics([value for (bench, at, spot, _), value in zip(jobs, margins)
                                    if bench == "write_margin" and at == sizes and spot == where]) for where in WRITE_AT}
        weakest = min(write, key=lambda where: write[where][0] - 3 * write[where][1])
        rows.append([*sizes, t_read, c_load, *read[worst], f"{worst[0]} {worst[2]}", *write[weakest], weakest[0]])

    with open(OUT / "points.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["access_w", "pull_down_w", "t_read", "c_load", "read_mean_mv", "read_sigma_mv",
                        "read_worst_at", "write_mean_mv", "write_sigma_mv", "write_worst_at"])
        writer.writerows(rows)

    points, _, _ = chart.load(OUT)
    chosen = chart.choose(points)
    chart.draw(points, chosen, OUT / "cell_chart.png")
    (OUT / "table.md").write_text(chart.table(points, chosen) + "\n")
    print(f"chosen: access {chosen['access_w']:.2f} um, pull-down {chosen['pull_down_w']:.2f} um; "
          f"results in {OUT}")


if __name__ == "__main__":
    main()
