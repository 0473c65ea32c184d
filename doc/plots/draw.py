import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", re.M)
COLOURS = {"tt": "black", "ss_hot": "tab:blue", "ff_cold": "tab:red",
           "ss_nominal": "tab:blue", "ff_nominal": "tab:red"}
SEARCH_TOP_MV = 300
WINDOW_MV = 200


class Point:
    def __init__(self, corner, at):
        self.corner = corner
        self.at = at
        self.values = {}
        self.text = ""
        self.failure = None


def number_list(text):
    return [float(item) for item in text.split(",")]


# the line that signoff printed for each run, its figures or the reason it refused the run
def verdicts(summary, bench):
    found = {}
    if summary.exists():
        pattern = re.compile(rf"^{bench} (\S+) \w+=(\S+): (.*)$", re.M)
        for corner, value, rest in pattern.findall(summary.read_text()):
            found[(corner, float(value))] = rest
    return found


def read_points(runs, bench, corners, name, expected):
    said = verdicts(runs.parent / f"{runs.name}.log", bench)
    folders = {}
    spec = runs / "spec" / bench
    if spec.is_dir():
        for folder in spec.iterdir():
            match = re.fullmatch(rf"(.+)_{name}_(-?[0-9.]+)", folder.name)
            if match:
                folders[(match[1], float(match[2]))] = folder

    points = []
    for corner in corners:
        for at in expected:
            point = Point(corner, at)
            points.append(point)
            log = folders[(corner, at)] / "run.log" if (corner, at) in folders else None
            if log is None or not log.exists():
                point.failure = "no run"
                continue
            point.text = log.read_text(errors="replace")
            point.values = {key: float(value) for key, value in FIGURE.findall(point.text)}
            verdict = said.get((corner, at))
            if verdict is None:
                point.failure = "no verdict from signoff"
            elif not re.match(r"\w+=", verdict):
                point.failure = f"refused by signoff: {verdict}"
    return points


def sensitivity_status(point):
    if point.failure or "worst_mv" in point.values:
        return
    if "no division by 4" in point.text:
        point.failure = f"no division by 4 at {SEARCH_TOP_MV} mV"
    elif "no division by 5" in point.text:
        point.failure = f"no division by 5 at {SEARCH_TOP_MV} mV"
    elif "no failure within" in point.text:
        point.failure = "divides at every searched amplitude"
    else:
        point.failure = "run ended without a figure"


def power_status(point):
    if point.failure:
        return
    if "power_mw" not in point.values:
        point.failure = "no whole output period"
    elif abs(point.values.get("frame_periods", 0) - 256) > 0.05:
        point.failure = f"divides by {point.values['frame_periods']:.2f}, not 256"


def code_status(point):
    if not point.failure and "calibrated_code" not in point.values:
        point.failure = "run ended without a figure"


def passes(point, limit_mv):
    return not point.failure and point.values["worst_mv"] <= limit_mv


# swept frequencies that divide at limit_mv, with the failing points beside them
def window(points, limit_mv):
    passing = [p.at for p in points if passes(p, limit_mv)]
    if not passing:
        return "no swept frequency"
    low, high = min(passing), max(passing)
    text = f"{low:g} to {high:g} GHz"
    below = [p.at for p in points if p.at < low]
    above = [p.at for p in points if p.at > high]
    gaps = [p.at for p in points if low < p.at < high and not passes(p, limit_mv)]
    if below:
        text += f", fails at {max(below):g}"
    if above:
        text += f", fails at {min(above):g}"
    if gaps:
        text += f", also fails at {', '.join(f'{gap:g}' for gap in gaps)}"
    return text


def axes():
    figure, plot = plt.subplots(figsize=(5.2, 3.0), dpi=100)
    plot.grid(True, color="0.85", linewidth=0.6)
    for side in ("top", "right"):
        plot.spines[side].set_visible(False)
    return figure, plot


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}, {path.stat().st_size // 1024} kB")


# failures are drawn as crosses at failed_y and break the curve, and each corner's crosses
# are moved sideways by nudge so that two corners failing at one point stay visible
def draw_curves(plot, points, corners, figure_name, failed_y, failed_label, labels=None, nudge=0):
    labelled = False
    for index, corner in enumerate(corners):
        mine = [p for p in points if p.corner == corner]
        values = [float("nan") if p.failure else p.values[figure_name] for p in mine]
        plot.plot([p.at for p in mine], values, marker="o", markersize=3.5, linewidth=1.2,
                  color=COLOURS.get(corner), label=(labels or {}).get(corner, corner))
        failed = [p.at for p in mine if p.failure]
        if failed:
            shift = (index - (len(corners) - 1) / 2) * nudge
            plot.plot([at + shift for at in failed], [failed_y] * len(failed), linestyle="none", marker="x",
                      markersize=6, color=COLOURS.get(corner),
                      label=None if labelled else failed_label)
            labelled = True


def draw_sensitivity(points, corners, path):
    figure, plot = axes()
    draw_curves(plot, points, corners, "worst_mv", SEARCH_TOP_MV + 15,
                f"no division at {SEARCH_TOP_MV} mV", nudge=0.04)
    plot.axhline(WINDOW_MV, color="0.4", linestyle="--", linewidth=0.8)
    plot.set_xlabel("input frequency (GHz)")
    plot.set_ylabel("least amplitude (mV peak)")
    plot.set_ylim(0, SEARCH_TOP_MV + 30)
    plot.legend(fontsize=8, frameon=False, loc="upper center", bbox_to_anchor=(0.5, 0.88), ncol=2)
    save(figure, path)


def draw_code(points, corners, labels, path):
    figure, plot = axes()
    draw_curves(plot, points, corners, "calibrated_code", 15.5, "no figure", labels)
    plot.set_xlabel("temperature (C)")
    plot.set_ylabel("calibrated code")
    plot.set_ylim(0, 16)
    plot.set_yticks(range(0, 16, 3))
    plot.legend(fontsize=8, frameon=False, loc="lower right")
    save(figure, path)


def draw_power(points, calibrated, path):
    figure, plot = axes()
    good = [p for p in points if not p.failure]
    plot.plot([p.at for p in good], [p.values["power_mw"] for p in good], marker="o",
              markersize=3.5, linewidth=1.2, color="black", label="tt, 2.45 GHz")

    # a point that does not divide keeps its measured power where it has one
    failed = [p for p in points if p.failure]
    if failed:
        floor = 0.9 * min([p.values["power_mw"] for p in good], default=1)
        plot.plot([p.at for p in failed], [p.values.get("power_mw", floor) for p in failed],
                  linestyle="none", marker="x", markersize=6, color="tab:red",
                  label="does not divide by 256")

    if calibrated is not None:
        plot.axvline(calibrated, color="0.4", linestyle="--", linewidth=0.8)
        plot.annotate("calibrated code", (calibrated, 0.04), xycoords=("data", "axes fraction"),
                      xytext=(4, 0), textcoords="offset points", fontsize=8, color="0.3")
    plot.set_xlabel("tail code")
    plot.set_ylabel("supply power (mW)")
    plot.set_xticks(range(0, 16))
    plot.legend(fontsize=8, frameon=False, loc="upper left")
    save(figure, path)


def report(title, points, figure_name, unit):
    print(f"\n{title}")
    for point in points:
        shown = point.failure or f"{point.values[figure_name]:g} {unit}".rstrip()
        print(f"  {point.corner:<11} {point.at:>7g}  {shown}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=pathlib.Path, default=pathlib.Path("build/plots"))
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc"))
    parser.add_argument("--frequencies", type=number_list, required=True)
    parser.add_argument("--codes", type=number_list, required=True)
    parser.add_argument("--temperatures", type=number_list, required=True)
    arguments = parser.parse_args()

    # least amplitude against frequency
    corners = ["tt", "ss_hot", "ff_cold"]
    sensitivity = read_points(arguments.runs / "sensitivity", "sensitivity_frequency", corners,
                              "fin_ghz", arguments.frequencies)
    for point in sensitivity:
        sensitivity_status(point)
    report("least amplitude, worse of by 4 and by 5, against fin_ghz", sensitivity, "worst_mv", "mV")
    for corner in corners:
        mine = [p for p in sensitivity if p.corner == corner]
        print(f"  window at {WINDOW_MV} mV, {corner}: {window(mine, WINDOW_MV)}")
    draw_sensitivity(sensitivity, corners, arguments.out / "sensitivity_vs_frequency.png")

    # calibrated code against temperature
    processes = ["tt", "ss_nominal", "ff_nominal"]
    labels = {"ss_nominal": "ss, high R and C", "ff_nominal": "ff, low R and C"}
    codes = read_points(arguments.runs / "temperature", "code_temperature", processes, "temp",
                        arguments.temperatures)
    for point in codes:
        code_status(point)
    report("calibrated code at 1.8 V against temp", codes, "calibrated_code", "")
    draw_code(codes, processes, labels, arguments.out / "code_vs_temperature.png")

    # supply power against code
    power = read_points(arguments.runs / "power", "power_code", ["tt"], "code", arguments.codes)
    for point in power:
        power_status(point)
    report("supply power at tt and 2.45 GHz against code", power, "power_mw", "mW")
    typical = [p for p in codes if p.corner == "tt" and p.at == 27 and not p.failure]
    calibrated = typical[0].values["calibrated_code"] if typical else None
    draw_power(power, calibrated, arguments.out / "power_vs_code.png")

    # a point without a finished run fails the target, a point that does not divide is a result
    every = sensitivity + codes + power
    failed = [p for p in every if p.failure]
    unrun = [p for p in failed if p.failure in ("no run", "no verdict from signoff", "run ended without a figure")
             or p.failure.startswith("refused")]
    print(f"\n{len(failed)} of {len(every)} points failed, {len(unrun)} of them without a finished run")
    for point in unrun:
        print(f"  {point.corner} {point.at:g}: {point.failure}")
    return 1 if unrun else 0


if __name__ == "__main__":
    sys.exit(main())
