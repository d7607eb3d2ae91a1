import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "slow_cold", "fast_hot"]
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
CHANNELS_GHZ = (4.800, 4.967)


def run_folder(runs, bench, corner):
    path = os.path.join(runs, "spec", bench, corner)
    if not os.path.isdir(path):
        sys.exit("plots: no run folder %s" % path)
    return path


def read_text(path):
    if not os.path.isfile(path):
        sys.exit("plots: cannot read %s" % path)
    with open(path) as handle:
        return handle.read()


def tune_points(runs, corner):
    text = read_text(os.path.join(run_folder(runs, "tune", corner), "post.log"))
    points = [(float(v), float(f)) for v, f in
              re.findall(r"^point vtune (\S+) V\s+f (\S+) GHz", text, re.MULTILINE)]
    if len(points) < 3:
        sys.exit("plots: %s tune run holds %d points" % (corner, len(points)))
    return sorted(points)


def tune_label(runs, corner):
    text = read_text(os.path.join(run_folder(runs, "tune", corner), "run.log"))
    code = re.search(r"^bank_code = (\S+)", text, re.MULTILINE)
    if not code:
        sys.exit("plots: %s tune run prints no bank_code" % corner)
    return "%s, code %d" % (corner, round(float(code.group(1))))


def model_codes(runs, corner):
    text = read_text(os.path.join(run_folder(runs, "model", corner), "command.log"))
    codes = {int(c): float(f) for c, f in re.findall(r"^model code\s+(\d+)\s+(\S+) GHz", text, re.MULTILINE)}
    checks = {int(c): float(t) for c, t in
              re.findall(r"^code\s+(\d+)\s+transistor (\S+) GHz", text, re.MULTILINE)}
    if len(codes) != 16 or not checks:
        sys.exit("plots: %s model run lacks its code table" % corner)
    return codes, checks


def read_table(path):
    lines = read_text(path).strip().split("\n")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for line in lines[1:]:
        for name, value in zip(names, line.split()):
            columns[name].append(float(value))
    return columns


def frequency_plot(runs, out):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner in CORNERS:
        points = tune_points(runs, corner)
        axes.plot([v for v, _ in points], [f for _, f in points], "o-", ms=3, color=COLOURS[corner],
                  label=tune_label(runs, corner))
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Frequency at the searched code, extracted core")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(out, "datasheet_frequency.png"))


def kvco_plot(runs, out):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner in CORNERS:
        points = tune_points(runs, corner)
        # each slope holds over the interval between its two points
        for index, (left, right) in enumerate(zip(points, points[1:])):
            slope = 1000.0 * (right[1] - left[1]) / (right[0] - left[0])
            axes.hlines(slope, left[0], right[0], color=COLOURS[corner], lw=2,
                        label=tune_label(runs, corner) if index == 0 else None)
    axes.axvspan(0.45, 0.85, color="grey", alpha=0.1, label="central 80%")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("Kvco (MHz/V)")
    axes.set_title("Kvco between neighbouring tune points, extracted core")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(out, "datasheet_kvco.png"))


def band_plot(runs, out):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.axhspan(*CHANNELS_GHZ, color="grey", alpha=0.15, label="channels 4.800 to 4.967 GHz")
    for corner in CORNERS:
        codes, checks = model_codes(runs, corner)
        axes.plot(sorted(codes), [codes[c] for c in sorted(codes)], "o-", ms=3, color=COLOURS[corner],
                  label="%s, model" % corner)
        axes.plot(sorted(checks), [checks[c] for c in sorted(checks)], "x", ms=7, color=COLOURS[corner])
    axes.set_xlabel("bank code")
    axes.set_ylabel("frequency at vtune 0.65 V (GHz)")
    axes.set_title("Band at every code: model lines, transistor runs (x)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "datasheet_band.png"))


def startup_plot(runs, out):
    columns = read_table(os.path.join(run_folder(runs, "startup", "slow_cold"), "startup.dat"))
    time_ns = [t * 1e9 for t in columns["time"]]
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(time_ns, columns["vtank"], lw=0.4, color="tab:green", label="tank, differential")
    axes.plot(time_ns, columns["en"], color="black", lw=1.0, label="en")
    axes.set_xlim(0, 60)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title("Start-up at slow_cold, extracted core")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "datasheet_startup.png"))


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py RUNS OUT_DIR")
    runs, out = sys.argv[1], sys.argv[2]
    os.makedirs(out, exist_ok=True)
    frequency_plot(runs, out)
    kvco_plot(runs, out)
    band_plot(runs, out)
    startup_plot(runs, out)


if __name__ == "__main__":
    main()
