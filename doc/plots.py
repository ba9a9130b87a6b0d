#!/usr/bin/env python3
# Datasheet typical curves

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import phase_margin  # noqa: E402
import trim_figures  # noqa: E402
from model.tables import TableError, read_columns  # noqa: E402

CONFIG = "signoff/sieldo.toml"
CORNER = "typical"
RUNS = ROOT / "build" / "plots"
DOC = ROOT / "doc"
LANES = 2
FIGURE_SIZE = (6.4, 4.0)
DPI = 100
MAX_PNG_BYTES = 200_000
DRAWN_BLOCKS = ("error_amp", "comp_cap", "trim_divider")
LOOP_VIN = (1.6, 3.6)
LOOP_LOADS = {"no_load": "0 mA", "full_load": "10 mA"}
PSR_VIN = 1.8
NOISE_BAND = (10.0, 100e3)

# longest runs first, so the two lanes finish close together
BENCHES = ("startup", "load_step", "stability", "noise", "trim", "psr")


class PlotError(Exception):
    pass


def say(text):
    print(f"plots: {text}", flush=True)


def commit_label():
    def git(*words):
        result = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise PlotError(f"git {' '.join(words)} failed: {result.stderr.strip()}")
        return result.stdout.strip()

    label = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        label += "+changes"
    return label


# simulation runs

def run_bench(bench, label):
    out = RUNS / bench
    log = RUNS / f"{bench}.log"
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "-j", "1", "--out", str(out.relative_to(ROOT))]
    (RUNS / f"{bench}.commit").unlink(missing_ok=True)
    say(f"{bench}: started {' '.join(command)}, log {log.relative_to(ROOT)}")
    start = time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start

    # show what the bench printed, or why it stopped
    lines = log.read_text().splitlines()
    summary = [line for line in lines if line.startswith(f"{bench} ") or line.startswith("row ")]
    for line in summary:
        say(f"{bench}: {line}")
    if result.returncode != 0:
        tail = "\n".join(lines[-10:])
        raise PlotError(f"signoff sim exited with {result.returncode} after {seconds:.0f} s, see {log}\n{tail}")
    if not any(line.startswith(f"{bench} ") for line in summary):
        raise PlotError(f"signoff sim printed no figures, see {log}")

    # record the commit beside the runs for --plot-only
    (RUNS / f"{bench}.commit").write_text(label + "\n")
    say(f"{bench}: done in {seconds:.0f} s")


def run_folders(bench):
    """Map each run's VIN to its folder, with the drawn blocks checked as extracted."""
    base = RUNS / bench / "spec" / bench
    if not base.is_dir():
        raise PlotError(f"{base} is missing; run without --plot-only first")
    folders = {}
    for deck in sorted(base.rglob("run.sp")):
        match = re.search(r"^\.param vdd=(\S+)$", deck.read_text(), re.MULTILINE)
        if not match:
            raise PlotError(f"{deck}: no '.param vdd=' line")
        vdd = float(match.group(1))
        if vdd in folders:
            raise PlotError(f"{base}: two runs at VIN {vdd:g} V")
        check_extracted(deck.parent)
        folders[vdd] = deck.parent
    if not folders:
        raise PlotError(f"{base}: no run folder")
    return folders


def only_folder(bench):
    folders = run_folders(bench)
    if len(folders) != 1:
        raise PlotError(f"{bench}: expected one run, found VIN {', '.join(f'{vdd:g}' for vdd in folders)} V")
    return next(iter(folders.items()))


def check_extracted(folder):
    path = folder / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    text = path.read_text()
    for block in DRAWN_BLOCKS:
        if f"* {block}, extracted by Magic" not in text:
            raise PlotError(f"{path}: {block} is not the extracted netlist")


def run_label(bench):
    path = RUNS / f"{bench}.commit"
    if not path.is_file():
        raise PlotError(f"{path} is missing; run without --plot-only first")
    return path.read_text().strip()


# file readers

def read_table(path, columns):
    """Read a real-valued wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        table = read_columns(path, list(columns))
    except TableError as error:
        raise PlotError(str(error)) from None
    data = {name: np.array(table[name]) for name in columns}
    if len(data[columns[0]]) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    if np.any(np.diff(data[columns[0]]) <= 0):
        raise PlotError(f"{path}: {columns[0]} is not rising")
    return data


def require_span(scale, start, stop, path):
    if scale[0] > start * (1 + 1e-9) or scale[-1] < stop * (1 - 1e-9):
        raise PlotError(f"{path}: runs from {scale[0]:.4g} to {scale[-1]:.4g}, the plot needs {start:.4g} to {stop:.4g}")


def sweep(path, columns):
    try:
        return phase_margin.read_sweep(str(path), columns)
    except phase_margin.MeasurementError as error:
        raise PlotError(str(error)) from None


def read_psr(path):
    """Supply rejection in dB from v(vout) with 1 V AC on VIN."""
    frequency, (vout,) = sweep(path, ("v(vout)",))
    if not np.all(np.abs(vout) > 0):
        raise PlotError(f"{path}: v(vout) is zero at some frequency")
    return frequency, -20 * np.log10(np.abs(vout))


def read_loop(folder, load):
    frequency, (v_amp, v_pass) = sweep(folder / f"tian_{load}_voltage.dat", phase_margin.VOLTAGE_COLUMNS)
    current_frequency, (i_probe,) = sweep(folder / f"tian_{load}_current.dat", phase_margin.CURRENT_COLUMNS)
    if len(frequency) != len(current_frequency) or not np.allclose(frequency, current_frequency, rtol=1e-9, atol=0):
        raise PlotError(f"{folder}: {load} voltage and current runs differ in frequency")
    return frequency, phase_margin.return_ratio(v_amp, v_pass, i_probe)


def read_trim(folder):
    try:
        return np.array(trim_figures.read_codes(folder / trim_figures.DATA_FILE))
    except trim_figures.TrimDataError as error:
        raise PlotError(str(error)) from None


# figures

def new_figure(rows=1):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=True, squeeze=False)
    axes = list(axes[:, 0])
    for axis in axes:
        axis.grid(True, which="major", alpha=0.5)
        axis.grid(True, which="minor", alpha=0.15)
    return figure, axes


def save(figure, name, bench, label):
    import matplotlib.pyplot as plt

    figure.text(0.01, 0.01, f"signoff sim {bench}, {CORNER} corner, extracted core, commit {label}",
                fontsize=7, color="0.4", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    # write beside the target and move it in only once it is whole and small enough
    path = DOC / name
    draft = path.with_name(path.name + ".new")
    figure.savefig(draft, format="png", dpi=DPI)
    plt.close(figure)
    size = draft.stat().st_size
    if size >= MAX_PNG_BYTES:
        draft.unlink()
        raise PlotError(f"{name} is {size / 1000:.0f} kB, over {MAX_PNG_BYTES / 1000:.0f} kB")
    os.replace(draft, path)
    say(f"wrote {path.relative_to(ROOT)}, {size / 1000:.0f} kB")


def plot_trim(label):
    vdd, folder = only_folder("trim")
    vout = read_trim(folder)
    say(f"trim: read {len(vout)} codes from {folder.relative_to(ROOT)}")

    figure, (axis,) = new_figure()
    axis.plot(np.arange(len(vout)), vout, marker="o", markersize=3)
    axis.set_xlabel("trim code")
    axis.set_ylabel("VOUT (V)")
    axis.set_xlim(0, len(vout) - 1)
    axis.set_xticks(range(0, len(vout), 4))
    axis.set_title(f"VOUT against trim code, VIN {vdd:g} V, 1 mA")
    save(figure, "plot_trim.png", "trim", label)


def plot_stability(label):
    folders = run_folders("stability")
    if missing := [vdd for vdd in LOOP_VIN if vdd not in folders]:
        raise PlotError(f"stability: no run at VIN {', '.join(f'{vdd:g}' for vdd in missing)} V")

    figure, (magnitude_axis, phase_axis) = new_figure(rows=2)
    for vdd, style in zip(LOOP_VIN, ("-", "--")):
        for (load, current), color in zip(LOOP_LOADS.items(), ("C0", "C1")):
            frequency, ratio = read_loop(folders[vdd], load)
            try:
                margin, ugf, notes = phase_margin.phase_margin(frequency, ratio, label=f"{load} at VIN {vdd:g} V")
            except phase_margin.MeasurementError as error:
                raise PlotError(str(error)) from None
            for note in notes:
                say(f"stability: {note}")
            say(f"stability: VIN {vdd:g} V, {current}: phase margin {margin:.1f} deg at {ugf / 1e6:.3g} MHz")
            text = f"{current}, VIN {vdd:g} V, PM {margin:.0f} deg"
            magnitude_axis.semilogx(frequency, 20 * np.log10(np.abs(ratio)), style, color=color, label=text)
            phase_axis.semilogx(frequency, np.degrees(np.unwrap(np.angle(ratio))), style, color=color)
    magnitude_axis.axhline(0, color="0.3", linewidth=0.8)
    phase_axis.axhline(-180, color="0.3", linewidth=0.8)
    magnitude_axis.set_ylabel("|T| (dB)")
    magnitude_axis.set_ylim(bottom=-60)
    magnitude_axis.legend(fontsize=7, loc="lower left")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_xlim(frequency[0], frequency[-1])
    magnitude_axis.set_title(f"Loop gain at 0 and 10 mA, VIN {' and '.join(f'{vdd:g}' for vdd in LOOP_VIN)} V")
    save(figure, "plot_loop_gain.png", "stability", label)


def plot_psr(label):
    folders = run_folders("psr")
    if PSR_VIN not in folders:
        raise PlotError(f"psr: no run at VIN {PSR_VIN:g} V")
    path = folders[PSR_VIN] / "psr_vout.dat"
    frequency, psr = read_psr(path)
    say(f"psr: read {len(frequency)} points from {path.relative_to(ROOT)}")

    figure, (axis,) = new_figure()
    axis.semilogx(frequency, psr)
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSR (dB)")
    axis.set_title(f"Supply rejection, VIN {PSR_VIN:g} V, 10 mA")
    save(figure, "plot_psr.png", "psr", label)


def plot_load_step(label):
    vdd, folder = only_folder("load_step")
    path = folder / "load_step.dat"
    data = read_table(path, ("time", "v(vout)", "@iload[current]"))
    require_span(data["time"], 0, 54e-6, path)
    say(f"load_step: read {len(data['time'])} points from {path.relative_to(ROOT)}")

    # show the last settled stretch before the first step onwards
    shown = data["time"] >= 25e-6
    time_us = data["time"][shown] * 1e6
    figure, (vout_axis, load_axis) = new_figure(rows=2)
    vout_axis.plot(time_us, data["v(vout)"][shown])
    load_axis.plot(time_us, data["@iload[current]"][shown] * 1e3, color="C1")
    vout_axis.set_ylabel("VOUT (V)")
    load_axis.set_ylabel("load (mA)")
    load_axis.set_xlabel("time (us)")
    load_axis.set_xlim(time_us[0], time_us[-1])
    vout_axis.set_title(f"Load steps of 0.1 to 10 mA in 1 us and release to 0, VIN {vdd:g} V")
    save(figure, "plot_load_step.png", "load_step", label)


def plot_startup(label):
    vdd, folder = only_folder("startup")
    for ramp, stop, unit, scale in (("10us", 110e-6, "us", 1e6), ("1ms", 1.2e-3, "ms", 1e3)):
        path = folder / f"startup_{ramp}.dat"
        data = read_table(path, ("time", "v(vin)", "v(vout)"))
        require_span(data["time"], 0, stop, path)
        say(f"startup: read {len(data['time'])} points from {path.relative_to(ROOT)}")

        figure, (axis,) = new_figure()
        axis.plot(data["time"] * scale, data["v(vin)"], label="VIN")
        axis.plot(data["time"] * scale, data["v(vout)"], label="VOUT")
        axis.set_xlim(0, stop * scale)
        axis.set_xlabel(f"time ({unit})")
        axis.set_ylabel("voltage (V)")
        axis.legend(fontsize=8, loc="lower right")
        axis.set_title(f"Start-up with VIN rising to {vdd:g} V in {ramp[:-2]} {unit}, 1 mA")
        save(figure, f"plot_startup_{ramp}.png", "startup", label)


def plot_noise(label):
    vdd, folder = only_folder("noise")
    path = folder / "noise_spectrum.dat"
    data = read_table(path, ("frequency", "onoise_spectrum"))
    require_span(data["frequency"], *NOISE_BAND, path)
    if not np.all(data["onoise_spectrum"] > 0):
        raise PlotError(f"{path}: a noise density is not positive")
    say(f"noise: read {len(data['frequency'])} points from {path.relative_to(ROOT)}")

    figure, (axis,) = new_figure()
    axis.loglog(data["frequency"], data["onoise_spectrum"] * 1e9)
    axis.set_xlim(*NOISE_BAND)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/sqrt(Hz))")
    axis.set_title(f"Output noise density, VIN {vdd:g} V, 10 mA")
    save(figure, "plot_noise.png", "noise", label)


PLOTS = {
    "trim": plot_trim,
    "stability": plot_stability,
    "psr": plot_psr,
    "load_step": plot_load_step,
    "startup": plot_startup,
    "noise": plot_noise,
}


def main(argv):
    parser = argparse.ArgumentParser(description="Draw the datasheet's typical curves into doc/plot_*.png.")
    parser.add_argument("--plot-only", action="store_true", help="draw from the runs already in build/plots")
    args = parser.parse_args(argv)

    try:
        import matplotlib
    except ImportError:
        print("plots: error: matplotlib is not installed (python3 -m pip install matplotlib)", file=sys.stderr)
        return 1
    matplotlib.use("Agg")

    # run every bench, two at a time with one core each
    failures = {}
    if not args.plot_only:
        try:
            label = commit_label()
        except PlotError as error:
            print(f"plots: error: {error}", file=sys.stderr)
            return 1
        RUNS.mkdir(parents=True, exist_ok=True)
        say(f"commit {label}, {len(BENCHES)} benches at {CORNER}, {LANES} at a time")
        start = time.monotonic()
        with ThreadPoolExecutor(max_workers=LANES) as pool:
            futures = {bench: pool.submit(run_bench, bench, label) for bench in BENCHES}
        for bench, future in futures.items():
            try:
                future.result()
            except (PlotError, OSError) as error:
                failures[bench] = str(error)
        say(f"runs finished in {time.monotonic() - start:.0f} s")

    # draw the benches whose runs passed
    for bench, plot in PLOTS.items():
        if bench in failures:
            continue
        try:
            plot(run_label(bench))
        except PlotError as error:
            failures[bench] = str(error)

    if failures:
        for bench, failure in failures.items():
            print(f"plots: error: {bench}: {failure}", file=sys.stderr)
        print(f"plots: {len(failures)} of {len(PLOTS)} benches failed", file=sys.stderr)
        return 1
    say(f"all {len(PLOTS)} benches drawn")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
