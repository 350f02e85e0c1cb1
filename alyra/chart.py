# =============================================================================
# chart.py    cell-ratio design chart from the sizing sweep
# =============================================================================

import csv
import json
import sys
from pathlib import Path

import numpy as np

from alyra import discharge

LENGTH = 0.13          # um, access and pull-down
VDD = 1.2              # V, the read-time runs
READ_LIMIT = 60.0      # mV, mean - 3 sigma
WRITE_LIMIT = 100.0    # mV, mean - 3 sigma
ROOM_SIGMA = 1.0       # extra sigma asked of the chosen cell


# -----------------------------------------------------------------------------
# Sweep results
# -----------------------------------------------------------------------------

def load(folder):
    """The sweep's points with their model figures, and the fitted device."""
    folder = Path(folder)
    fit = json.loads((folder / "device.json").read_text())
    device = discharge.Device(fit["k_prime"], fit["v_t"], fit["gamma"])

    points = []
    with open(folder / "points.csv", newline="") as stream:
        for row in csv.DictReader(stream):
            point = {key: (value if key.endswith("_at") else float(value)) for key, value in row.items()}
            pull_down, access = point["pull_down_w"] / LENGTH, point["access_w"] / LENGTH
            point["wl_eff"] = discharge.w_over_l_eff(point["t_read"], point["c_load"], device, VDD)
            point["wl_nom"] = discharge.w_over_l_nom(pull_down, access)
            point["area"] = (point["pull_down_w"] + point["access_w"]) * LENGTH
            points.append(point)
    if not points:
        raise ValueError(f"{folder}/points.csv holds no points")
    return points, device, fit


def low_end(point, kind, sigmas=3.0):
    return point[f"{kind}_mean_mv"] - sigmas * point[f"{kind}_sigma_mv"]


def passes(point, sigmas=3.0 + ROOM_SIGMA):
    return low_end(point, "read", sigmas) >= READ_LIMIT and low_end(point, "write", sigmas) >= WRITE_LIMIT


def choose(points):
    """Smallest nominal area that meets both limits with room, then the faster read."""
    good = [point for point in points if passes(point)]
    if not good:
        raise ValueError("no point of the sweep meets both limits with room")
    return min(good, key=lambda point: (round(point["area"], 6), point["t_read"]))


# -----------------------------------------------------------------------------
# Limit lines
# -----------------------------------------------------------------------------

def lines_of(points):
    """The points of each access width, pull-down rising."""
    widths = sorted({point["access_w"] for point in points})
    return {width: sorted((point for point in points if point["access_w"] == width), key=lambda point: point["pull_down_w"])
            for width in widths}


def limit_position(line, kind, limit, sigmas):
    """Fractional index along a line where mean - sigmas x sigma meets the limit, or None."""
    for index, (first, second) in enumerate(zip(line, line[1:])):
        a, b = low_end(first, kind, sigmas) - limit, low_end(second, kind, sigmas) - limit
        if a * b < 0 or (a == 0 and b != 0):
            return index + a / (a - b)
    return None


def path_between(line, start, stop, keys=("wl_eff", "t_read")):
    """The line's polyline from one fractional index to another."""
    def at(position):
        index = min(int(position), len(line) - 2)
        share = position - index
        return [line[index][key] + share * (line[index + 1][key] - line[index][key]) for key in keys]
    start, stop = sorted((start, stop))
    inner = [[line[index][key] for key in keys] for index in range(int(start) + 1, int(np.ceil(stop)))]
    return np.array([at(start), *inner, at(stop)])


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

def draw(points, chosen, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (chart, margins) = plt.subplots(1, 2, figsize=(10, 4.4), gridspec_kw={"width_ratios": [1.35, 1]})
    lines = lines_of(points)
    colours = plt.cm.viridis(np.linspace(0.0, 0.85, len(lines)))

    # read time against W/L, one line per access width, pull-down rising to the right
    for (width, line), colour in zip(lines.items(), colours):
        times = [1e12 * point["t_read"] for point in line]
        chart.plot([point["wl_eff"] for point in line], times, "o-", color=colour, ms=4, lw=1,
                   label=f"access {width:.2f} um")
        chart.plot([point["wl_nom"] for point in line], times, "o--", color=colour, ms=4, lw=0.6, mfc="none")

    # Each margin limit is marked on every line where mean - 3 sigma meets it,
    # with a band along the line from mean - 2 sigma to mean - 4 sigma.
    for kind, limit, colour in (("read", READ_LIMIT, "tab:red"), ("write", WRITE_LIMIT, "tab:blue")):
        found = False
        for line in lines_of(points).values():
            middle = limit_position(line, kind, limit, 3.0)
            if middle is None:
                continue
            found = True
            near, far = (limit_position(line, kind, limit, sigmas) for sigmas in (2.0, 4.0))
            band = path_between(line, near if near is not None else 0, far if far is not None else len(line) - 1)
            chart.plot(band[:, 0], 1e12 * band[:, 1], color=colour, lw=7, alpha=0.25, solid_capstyle="butt")
            spot = path_between(line, middle, middle)[0]
            chart.plot(spot[0], 1e12 * spot[1], "D", color=colour, ms=6)
        label = f"{kind} limit {limit:.0f} mV at mean - 3 sigma, band 2 to 4 sigma"
        chart.plot([], [], "D", color=colour, ms=6, label=label if found else f"{kind} limit {limit:.0f} mV, met everywhere")

    chart.plot(chosen["wl_eff"], 1e12 * chosen["t_read"], "s", ms=12, mfc="none", mec="black", mew=1.5,
               label="chosen cell")
    chart.set_xlabel("(W/L)EFF filled, (W/L)NOM open")
    chart.set_ylabel("internal read time (ps), tt, 1.2 V, 27 C")
    chart.set_title("Read time against W/L, pull-down 0.2 to 0.8 um along each line", fontsize=9)
    chart.grid(alpha=0.3)
    chart.legend(fontsize=6.5, loc="upper right")

    # margins with their simulated sigma
    ratios = np.array([point["pull_down_w"] / point["access_w"] for point in points])
    for kind, limit, colour in (("read", READ_LIMIT, "tab:red"), ("write", WRITE_LIMIT, "tab:blue")):
        means = np.array([point[f"{kind}_mean_mv"] for point in points])
        sigmas = np.array([point[f"{kind}_sigma_mv"] for point in points])
        margins.errorbar(ratios, means, yerr=3 * sigmas, fmt="o", ms=3, color=colour, capsize=2, lw=0.8,
                         label=f"{kind} margin, mean and 3 sigma")
        margins.axhline(limit, color=colour, lw=1, ls="--")
    margins.axvline(chosen["pull_down_w"] / chosen["access_w"], color="black", lw=0.8, ls=":", label="chosen cell")
    margins.set_xlabel("cell ratio, pull-down W over access W")
    margins.set_ylabel("margin (mV), worst corner, 1.08 V, 10 samples")
    margins.set_title("Margins at their worst corner, 1.08 V", fontsize=9)
    margins.grid(alpha=0.3)
    margins.legend(fontsize=6.5, loc="center right")

    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def table(points, chosen):
    """The results as a Markdown table, for the datasheet."""
    lines = ["| Access W (um) | Pull-down W (um) | C_load (fF) | Read time (ps) | (W/L)EFF | (W/L)NOM "
             "| Read margin (mV) | Read sigma (mV) | Write margin (mV) | Write sigma (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for point in sorted(points, key=lambda point: (point["access_w"], point["pull_down_w"])):
        mark = " (chosen)" if point is chosen else ""
        lines.append(f"| {point['access_w']:.2f}{mark} | {point['pull_down_w']:.2f} | {1e15 * point['c_load']:.1f} "
                     f"| {1e12 * point['t_read']:.0f} | {point['wl_eff']:.2f} | {point['wl_nom']:.2f} "
                     f"| {point['read_mean_mv']:.0f} | {point['read_sigma_mv']:.1f} "
                     f"| {point['write_mean_mv']:.0f} | {point['write_sigma_mv']:.1f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m alyra.chart SWEEP_FOLDER CHART.png")
    points, device, fit = load(argv[1])
    chosen = choose(points)
    draw(points, chosen, argv[2])
    print(f"K' {1e6 * device.k_prime:.1f} uA/V2, VT {device.v_t:.3f} V, gamma {device.gamma:.3f} /V, "
          f"fit error {100 * fit['fit_error']:.1f}%, single device {1e12 * fit['check_simulated']:.1f} ps "
          f"simulated against {1e12 * fit['check_model']:.1f} ps modelled")
    print(f"chosen: access {chosen['access_w']:.2f} um, pull-down {chosen['pull_down_w']:.2f} um")
    worst = sorted({point["read_worst_at"] for point in points}), sorted({point["write_worst_at"] for point in points})
    print(f"worst read corners {', '.join(worst[0])}, worst write corners {', '.join(worst[1])}")
    print(table(points, chosen))


if __name__ == "__main__":
    main(sys.argv)
