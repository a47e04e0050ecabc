# Writes the datasheet plots, doc/plots/*.png, from signoff sim runs at the current commit.
# The PNGs are generated, and `make plots` remakes them.
import csv
import os
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CONFIG = "signoff/didcot_rail.toml"
LIMITS = "signoff/didcot_rail.limits.toml"
SIM = Path("build/plots/sim")
RUNS = Path("build/plots/runs")
INIT = Path("build/plots/init")
OUT = Path("doc/plots")
NETLIST = "extracted core, bias and pass cell from schematics"
CORNER_COLORS = {"typical": "tab:green", "slow": "tab:blue", "fast": "tab:red"}
EVERY_CORNER = ("loop_gain", "psr")
TYPICAL = ("load_step", "noise", "startup", "output_voltage")

COMMIT = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                        text=True, check=True).stdout.strip()
with open(LIMITS, "rb") as handle:
    CORNERS = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


# signoff runs

def sim_folder(bench):
    return SIM / ("corners" if bench in EVERY_CORNER else "typical")


def signoff_sim(benches, *options):
    command = ["signoff", "sim", CONFIG, *benches, "-j", "2", "--out", str(sim_folder(benches[0])), *options]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    print("\n".join(result.stdout.strip().splitlines()[-3:]), flush=True)
    if result.returncode != 0:
        raise SystemExit(f"signoff sim failed\n{result.stderr}")


def parse_where(where):
    words = where.split()
    point = {"corner": words[0]}
    for word in words[1:]:
        if "=" in word:
            name, value = word.split("=")
            point[name] = float(value)
    if "sample" in words:
        point["sample"] = int(words[words.index("sample") + 1])
    point.setdefault("temp", CORNERS[point["corner"]]["temp"])
    return point


def values(bench, *rows):
    found = []
    with open(sim_folder(bench) / "spec" / "values.csv") as handle:
        for record in csv.DictReader(handle):
            if record["row"] in rows and record["value"]:
                point = parse_where(record["where"])
                point.update(row=record["row"], where=record["where"], value=float(record["value"]))
                found.append(point)
    return found


def run_folder(bench, point):
    return sim_folder(bench) / "spec" / bench / point["where"].replace(" ", "_").replace("=", "_")


def describe(point, *names):
    parts = [point["corner"]]
    for name in names:
        value = point[name]
        if name == "range_pin":
            parts.append(f"RANGE={value:g}")
        elif name == "iload":
            parts.append(f"{value * 1e3:g} mA")
        elif name == "cload":
            parts.append(f"{value * 1e12:g} pF")
        elif name == "temp":
            parts.append(f"{value:g} C")
    return ", ".join(parts)


# waveform reruns of signoff's decks

def write_init():
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    osdi.append(Path("build/osdi/step_bound.osdi").resolve())
    INIT.mkdir(parents=True, exist_ok=True)
    (INIT / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi))


def prepare(bench, point, lines, replace=None):
    source = run_folder(bench, point)
    folder = RUNS / bench / source.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(source / "cells.spice", folder)
    deck = (source / "run.sp").read_text()
    if replace:
        old, new = replace
        if old not in deck:
            raise SystemExit(f"{source / 'run.sp'} has no line '{old}'")
        deck = deck.replace(old, new)
    deck = deck.replace("\n.endc\n", "\n" + "\n".join(lines) + "\n.endc\n")
    (folder / "run.sp").write_text(deck)
    return folder


def ngspice(folder):
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(INIT.resolve()))
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                       stdout=log, stderr=subprocess.STDOUT, check=True)


def load(folder, name):
    path = folder / name
    if not path.exists() or path.stat().st_size == 0:
        raise SystemExit(f"no {path}; the point gave no figure, see {folder / 'run.log'}")
    return np.loadtxt(path, skiprows=1 if name == "loop_gain.txt" else 0, ndmin=2)


def printed(folder, name):
    for line in (folder / "run.log").read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise SystemExit(f"{folder / 'run.log'} prints no {name}")


# plots

def figure(title, note, rows=1, columns=1, detail=None, **options):
    fig, axes = plt.subplots(rows, columns, figsize=(8, 5), **options)
    fig.suptitle(title, fontsize=11)
    fig.text(0.01, 0.01, f"{note}, {NETLIST}, commit {COMMIT}", fontsize=7, color="0.3")
    if detail:
        fig.text(0.01, 0.035, detail, fontsize=7, color="0.3")
    return fig, axes


def save(fig, name):
    fig.tight_layout(rect=(0, 0.055 if len(fig.texts) > 1 else 0.03, 1, 1))
    fig.savefig(OUT / name, dpi=100, metadata={"Description": "generated by scripts/plots.py"})
    plt.close(fig)
    print(f"wrote {OUT / name}", flush=True)


def plot_loop_gain():
    fig, (magnitude, phase) = figure("Loop gain at the worst points of phase margin",
                                     "signoff sim loop_gain, every corner", 2, 1, sharex=True)
    for color, row in zip(("tab:blue", "tab:red"), ("phase_margin_full", "phase_margin_economy")):
        worst = min(values("loop_gain", row), key=lambda point: point["value"])
        data = load(run_folder("loop_gain", worst), "loop_gain.txt")
        label = f"{row}, {describe(worst, 'range_pin', 'iload', 'cload', 'temp')}, {worst['value']:.1f} deg"
        for style, probe, column in (("-", "sense", 1), ("--", "inner", 3)):
            gain = data[:, column] + 1j * data[:, column + 1]
            magnitude.semilogx(data[:, 0], 20 * np.log10(abs(gain)), style, color=color)
            phase.semilogx(data[:, 0], np.degrees(np.unwrap(np.angle(gain))), style, color=color,
                           label=f"{probe} probe, {label}")
    magnitude.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    magnitude.set_ylabel("magnitude (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.legend(fontsize=7, loc="lower left")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.3)
    save(fig, "loop_gain.png")


def plot_phase_margin_load():
    detail = ("phase_margin_full and phase_margin_economy take the lower margin of -20 and 85 C, "
              "phase_margin_handover runs at the corner's temperature")
    fig, (full, economy) = figure("Phase margin against load", "signoff sim loop_gain, every corner", 1, 2,
                                  detail, sharey=True, gridspec_kw={"width_ratios": (3, 1)})
    styles = {0: "-", 30e-12: "-.", 100e-12: "--"}
    panels = ((full, ("phase_margin_full", "phase_margin_handover"), "RANGE=1, full and handover rows"),
              (economy, ("phase_margin_economy",), "RANGE=0, economy row"))
    for axes, rows, title in panels:
        points = values("loop_gain", *rows)
        for corner, color in CORNER_COLORS.items():
            for cload, style in styles.items():
                margins = {}
                for point in points:
                    if point["corner"] == corner and point["cload"] == cload:
                        load_ma = point["iload"] * 1e3
                        margins[load_ma] = min(margins.get(load_ma, 360), point["value"])
                if margins:
                    loads = sorted(margins)
                    axes.plot(loads, [margins[load] for load in loads], style, color=color, marker=".",
                              label=f"{corner}, {cload * 1e12:g} pF")
        axes.axhline(45, color="black", linewidth=0.8, label="the specification's limit, 45 deg")
        loads = sorted({point["iload"] * 1e3 for point in points})
        axes.set_xscale("symlog", linthresh=0.25, linscale=0.4)
        axes.set_xlim(0, loads[-1] * 1.15)
        axes.set_xticks(loads, [f"{load:g}" for load in loads], fontsize=8)
        axes.minorticks_off()
        axes.set_title(title, fontsize=8)
        axes.set_xlabel("load (mA)")
        axes.grid(True, which="both", alpha=0.3)
    full.set_ylabel("phase margin (deg)")
    full.set_ylim(top=115)
    full.legend(fontsize=7, ncol=3, loc="upper center")
    save(fig, "phase_margin_load.png")


def plot_load_step(folder, point):
    fig, (current, vout) = figure("Load step, 0.1 to 10 mA and back in 1 us, RANGE=1, 100 pF",
                                  f"signoff sim load_step, {describe(point, 'temp')}", 2, 1, sharex=True,
                                  gridspec_kw={"height_ratios": (1, 3)})
    data = load(folder, "load_step.txt")
    time_us = data[:, 0] * 1e6

    # the bench's load profile
    current.plot([0, 15, 16, 35, 36, 55], [0.1, 0.1, 10, 10, 0.1, 0.1], color="black")
    current.set_ylabel("load (mA)")

    # measure windows of the bench
    vout.plot(time_us, data[:, 1], color="tab:blue", linewidth=0.8, label="VOUT")
    vout.axvspan(15, 35, color="tab:orange", alpha=0.12,
                 label=f"undershoot search, {printed(folder, 'undershoot_mv'):.1f} mV")
    vout.axvspan(35, 55, color="tab:purple", alpha=0.12,
                 label=f"overshoot search, {printed(folder, 'overshoot_mv'):.1f} mV")
    for number, stop in enumerate((15, 35, 55)):
        vout.axvspan(stop - 0.2, stop, color="tab:green", alpha=0.8,
                     label="settled-level windows, 200 ns" if number == 0 else None)
    vout.set_ylabel("VOUT (V)")
    vout.set_xlabel("time (us)")
    vout.set_xlim(0, 55)
    vout.legend(fontsize=7, loc="upper left")
    for axes in (current, vout):
        axes.grid(True, alpha=0.3)
    save(fig, "load_step.png")


def plot_psr(runs):
    fig, panels = figure("Supply rejection at 10 mA, RANGE=1", "signoff sim psr, every corner",
                         1, 2, sharey=True)
    for axes, cload in zip(panels, (0, 100e-12)):
        for folder, point in runs:
            if point["cload"] == cload:
                data = load(folder, "psr.txt")
                style = "-" if point["temp"] > 0 else "--"
                axes.semilogx(data[:, 0], data[:, 1], style, color=CORNER_COLORS[point["corner"]],
                              label=describe(point, "temp"))
        axes.plot([1e5], [-20], "v", color="black", label="the specification's limit, -20 dB")
        axes.axvline(1e5, color="0.5", linewidth=0.8, linestyle=":")
        axes.set_title(f"CL {cload * 1e12:g} pF", fontsize=9)
        axes.set_xlabel("frequency (Hz)")
        axes.grid(True, which="both", alpha=0.3)
    panels[0].set_ylabel("VOUT / VIN (dB)")
    panels[0].legend(fontsize=7)
    save(fig, "psr.png")


def plot_noise(runs):
    point = runs[0][1]
    fig, axes = figure("Output noise density at 1 mA, reference excluded",
                       f"signoff sim noise, {describe(point, 'temp')}")
    for folder, point in runs:
        data = load(folder, "noise.txt")
        style = "-" if point["cload"] else "--"
        color = "tab:blue" if point["range_pin"] else "tab:red"
        axes.loglog(data[:, 0], data[:, 1], style, color=color,
                    label=f"RANGE={point['range_pin']:g}, {point['cload'] * 1e12:g} pF, "
                          f"{point['value']:.1f} uVrms from 10 kHz to 1 MHz")
    axes.set_title("the reference and its 100 kOhm filter resistor are noiseless (noisy=0)", fontsize=8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (V/sqrt(Hz))")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    save(fig, "noise.png")


def plot_startup(runs):
    point = runs[0][1]
    fig, axes = figure("Start-up after EN, 1 mA, RANGE=1",
                       f"signoff sim startup, {describe(point, 'temp')}, 60 us run, first 15 us shown")
    for style, (folder, point) in zip(("-", "--"), sorted(runs, key=lambda run: -run[1]["cload"])):
        data = load(folder, "startup.txt")
        color = "tab:blue" if point["cload"] else "tab:orange"
        axes.plot(data[:, 0] * 1e6, data[:, 1], style, color=color,
                  label=f"VOUT, {point['cload'] * 1e12:g} pF, start-up {point['value']:.2f} us")
    axes.plot(data[:, 0] * 1e6, data[:, 2], color="black", linewidth=0.8, label="EN")
    axes.axhspan(0.864, 0.936, color="tab:green", alpha=0.15, label="4 % band, 0.864 to 0.936 V")
    axes.set_xlim(0, 15)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    save(fig, "startup.png")


def plot_vout_mismatch():
    samples = values("output_voltage", "vout_mismatch")
    fig, axes = figure("VOUT over the fixed-seed mismatch samples, no load",
                       f"signoff sim output_voltage, {describe(samples[0], 'temp')}")
    groups = [[point["value"] for point in samples if point["range_pin"] == range_pin]
              for range_pin in (0, 1)]
    low = min(min(group) for group in groups)
    high = max(max(group) for group in groups)
    bins = np.arange(np.floor(low / 5e-4) * 5e-4, high + 5e-4, 5e-4)
    axes.hist(groups, bins=bins, color=("tab:red", "tab:blue"),
              label=[f"RANGE={range_pin}, {len(group)} samples" for range_pin, group in enumerate(groups)])
    axes.set_title("the specification's limits, 0.864 and 0.936 V, lie outside the axis", fontsize=8)
    axes.set_xlabel("VOUT (V)")
    axes.set_ylabel("samples")
    axes.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(fig, "vout_mismatch.png")


# one call for each set of corners, so that two runs are always under way
def simulate():
    signoff_sim(EVERY_CORNER)
    signoff_sim(TYPICAL, "--corner", "typical", "--at", "temp=27")


def rerun():
    write_init()
    load_step = values("load_step", "load_step_undershoot")[0]
    jobs = {"load_step": [(prepare("load_step", load_step, ["wrdata load_step.txt v(VOUT)"]), load_step)]}
    jobs["noise"] = [(prepare("noise", point, ["wrdata noise.txt noise1.onoise_spectrum"]), point)
                     for point in values("noise", "output_noise")]
    startup_lines = ["set wr_singlescale", "wrdata startup.txt v(VOUT) v(EN)"]
    jobs["startup"] = [(prepare("startup", point, startup_lines), point)
                       for point in values("startup", "startup_enable")]

    # psr sweeps from 1 kHz to 100 MHz in place of its single point
    jobs["psr"] = [(prepare("psr", point, ["wrdata psr.txt db(v(VOUT)/v(VIN))"],
                            ("\nac lin 1 100k 100k\n", "\nac dec 20 1k 100meg\n")), point)
                   for point in values("psr", "psr")]

    folders = [folder for runs in jobs.values() for folder, point in runs]
    print(f"ngspice, {len(folders)} runs in {RUNS}", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(ngspice, folders))
    return jobs


def draw(jobs):
    OUT.mkdir(parents=True, exist_ok=True)
    plot_loop_gain()
    plot_phase_margin_load()
    plot_load_step(*jobs["load_step"][0])
    plot_psr(jobs["psr"])
    plot_noise(jobs["noise"])
    plot_startup(jobs["startup"])
    plot_vout_mismatch()


if __name__ == "__main__":
    simulate()
    draw(rerun())
