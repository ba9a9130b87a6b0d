#!/usr/bin/env python3
# Mismatch listing: the trim on every sample, written to doc/mismatch.rst

import datetime
import math
import re
import statistics
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

LIMIT_PCT = 1.0
TEMPS = ("-20", "85")
TRIMMED_FIGURES = ("trim_code", "v16", "vout_error_pct", "worst_vin", "worst_load_ma")
MODEL_FIGURES = ("trim_code", "v16", "model_v16", "vout_delta_mv")

FIGURE = re.compile(r"^(\w+) = (\S+)$")
SEED = re.compile(r"^\.option\s+seed=(\d+)", re.MULTILINE | re.IGNORECASE)
TRIMMED_FOLDER = re.compile(r"^typical_temp_(-?\d+)_sample_(\d+)$")
MODEL_FOLDER = re.compile(r"^typical_sample_(\d+)$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class ReportError(Exception):
    pass


@dataclass
class Run:
    seed: int = None
    figures: dict = field(default_factory=dict)
    failure: str = ""
    clamped: bool = False


@dataclass
class Sample:
    number: int
    trimmed: dict = field(default_factory=dict)
    model: Run = None
    misses: list = field(default_factory=list)


def read_run(folder, names, bench):
    """Figures of one run folder, or the reason it gave none."""
    run = Run()
    header = folder / "header.spice"
    if header.is_file():
        match = SEED.search(header.read_text())
        run.seed = int(match.group(1)) if match else None
    log = folder / "command.log"
    if not log.is_file():
        run.failure = "no command.log"
        return run
    text = log.read_text(errors="replace")
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            name, value = match.groups()
            if name in run.figures:
                raise ReportError(f"{log}: {name} is printed twice")
            if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
                raise ReportError(f"{log}: {name} is not a number: {value!r}")
            run.figures[name] = float(value)
    run.clamped = "trim clamped" in text
    missing = [name for name in names if name not in run.figures]
    if missing:
        errors = [line.strip() for line in text.splitlines() if line.startswith(f"{bench}:")]
        run.failure = errors[-1] if errors else f"no {', '.join(missing)} in the log"
        run.figures = {}
    return run


def read_folder(folder, pattern, names, bench):
    if not folder.is_dir():
        raise ReportError(f"{folder} is missing; run make mismatch")
    runs = {}
    for path in sorted(folder.iterdir()):
        match = pattern.match(path.name)
        if match:
            runs[match.groups()] = read_run(path, names, bench)
    return runs


def worst_of(runs):
    """(error %, temperature, VIN, load mA) of the worst trimmed run."""
    worst = None
    for temp, run in runs.items():
        figures = run.figures
        if not figures:
            continue
        if worst is None or figures["vout_error_pct"] > worst[0]:
            worst = (figures["vout_error_pct"], temp, figures["worst_vin"], figures["worst_load_ma"])
    return worst


def collect(build, count):
    trimmed = read_folder(build / "trimmed" / "spec" / "trimmed", TRIMMED_FOLDER, TRIMMED_FIGURES, "trimmed")
    model = read_folder(build / "model" / "spec" / "model", MODEL_FOLDER, MODEL_FIGURES, "model")
    samples = []
    for number in range(1, count + 1):
        sample = Sample(number)
        for temp in TEMPS:
            run = trimmed.get((temp, str(number)))
            if run is None:
                run = Run(failure="no run folder")
            sample.trimmed[temp] = run
        sample.model = model.get((str(number),), Run(failure="no run folder"))
        judge(sample)
        samples.append(sample)
    return samples


def judge(sample):
    """Every reason the sample counts as a miss."""
    for temp, run in sample.trimmed.items():
        if run.failure:
            sample.misses.append(f"trimmed run at {temp} C failed: {run.failure}")
        elif run.figures["vout_error_pct"] > LIMIT_PCT:
            sample.misses.append(f"{run.figures['vout_error_pct']:.3f}% at {temp} C")
        if run.clamped:
            sample.misses.append(f"code clamped at {temp} C")
    codes = {run.figures["trim_code"] for run in sample.trimmed.values() if run.figures}
    if len(codes) > 1:
        sample.misses.append(f"the two temperatures picked codes {sorted(codes)}")
    if sample.model.failure:
        sample.misses.append(f"model run failed: {sample.model.failure}")
    seeds = {run.seed for run in [*sample.trimmed.values(), sample.model] if run.seed is not None}
    if len(seeds) > 1:
        sample.misses.append(f"runs used seeds {sorted(seeds)}")


def v16_of(sample):
    for temp in TEMPS:
        if sample.trimmed[temp].figures:
            return sample.trimmed[temp].figures["v16"]
    return None


def spread(values):
    return statistics.mean(values), statistics.stdev(values), min(values), max(values)


def run_line(build, bench, config, count):
    commit_file = build / f"{bench}.commit"
    if not commit_file.is_file():
        raise ReportError(f"{commit_file} is missing; run make mismatch")
    lines = commit_file.read_text().split("\n")
    commit = lines[0].strip()[:7]
    changed = [line.split()[-1] for line in lines[1:] if line.startswith("changed:")]
    rc_file = build / f"{bench}.rc"
    code = rc_file.read_text().strip() if rc_file.is_file() else "not recorded"
    day = datetime.date.fromtimestamp(commit_file.stat().st_mtime).isoformat()
    state = f"commit {commit}" + (f" with uncommitted changes to {', '.join(changed)}" if changed else "")
    return (f"``signoff sim {config} {bench} --corner typical --samples {count}`` on {day}, {state}, "
            f"exit code {code}")


def table(headers, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(headers, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(headers, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def render(build, samples):
    misses = [sample for sample in samples if sample.misses]
    measured = [sample for sample in samples if v16_of(sample) is not None]
    modelled = [sample for sample in samples if sample.model.figures]
    if len(measured) < 2 or len(modelled) < 2:
        raise ReportError("fewer than two samples have a V16, so no spread can be given")

    v16 = spread([v16_of(sample) for sample in measured])
    model_v16 = spread([sample.model.figures["model_v16"] for sample in modelled])
    both = [sample for sample in measured if sample.model.figures]
    gaps = [abs(sample.model.figures["model_v16"] - v16_of(sample)) * 1e6 for sample in both]
    codes = [run.figures["trim_code"] for sample in samples for run in [sample.trimmed[TEMPS[0]]] if run.figures]
    worst = max(((worst_of(sample.trimmed), sample.number) for sample in samples if worst_of(sample.trimmed)),
                key=lambda item: item[0][0])

    intro = (
        f"The production trim was run on {len(samples)} mismatch samples of the typical process. For each "
        "sample the ``trimmed`` bench measures V16 at code 16 (25 C, VIN 2.5 V, 1 mA), picks the code with "
        "``model/trim.py``, and sweeps VIN from 1.6 to 3.6 V and the load from 0 to 10 mA at -20 C and at "
        "85 C with that code. The worst error is the largest distance from 1.2 V over both sweeps. On the "
        "same seeds the ``model`` bench computes V16 from block simulations of the same sample and "
        "compares it with the whole circuit. The drawn blocks (error_amp, comp_cap, trim_divider) are "
        "simulated from their extraction, and the pass device and output capacitor from their schematic.")
    comparison = (
        f"Over these samples V16 spreads with a sigma of {v16[1] * 1e3:.3f} mV on the transistors and "
        f"{model_v16[1] * 1e3:.3f} mV in the model, and the model's V16 of each sample lies within "
        f"{max(gaps):.1f} uV of the transistors' on the {len(both)} samples where both ran.")
    lines = [
        ".. Generated by mismatch/report.py (make mismatch); do not edit.",
        "",
        "Trim on mismatch samples",
        "========================",
        "",
        *textwrap.wrap(intro, 100),
        "",
        *textwrap.wrap(comparison, 100),
        "",
        "The runs that made this listing:",
        "",
        f"- trim and sweeps: {run_line(build, 'trimmed', 'signoff/sieldo.toml', len(samples))}",
        f"- model: {run_line(build, 'model', 'mismatch/mismatch.toml', len(samples))}",
        "",
        "Summary",
        "-------",
        "",
    ]
    lines += table(["Figure", "Transistors", "Model"], [
        ["V16 mean", f"{v16[0]:.6f} V", f"{model_v16[0]:.6f} V"],
        ["V16 sigma", f"{v16[1] * 1e3:.3f} mV", f"{model_v16[1] * 1e3:.3f} mV"],
        ["V16 lowest", f"{v16[2]:.6f} V", f"{model_v16[2]:.6f} V"],
        ["V16 highest", f"{v16[3]:.6f} V", f"{model_v16[3]:.6f} V"],
        ["Largest model - transistors", f"{max(gaps):.1f} uV over {len(both)} samples", ""],
        ["Picked code", f"{min(codes):.0f} to {max(codes):.0f}", ""],
        ["Worst error after trim", f"{worst[0][0]:.3f}% (sample {worst[1]}, {worst[0][1]} C, "
                                   f"VIN {worst[0][2]:.1f} V, {worst[0][3]:.1f} mA)", ""],
    ])
    histogram = ", ".join(f"{code:.0f} ({codes.count(code)})" for code in sorted(set(codes)))
    lines += ["", f"Picked codes, with the number of samples: {histogram}.", "", "Misses", "------", ""]
    if misses:
        lines += textwrap.wrap(f"{len(misses)} of {len(samples)} samples missed (a worst error over {LIMIT_PCT:g}%, "
                               "a clamped code, or a run that failed). Each failed run stays listed and was not "
                               "rerun.", 100)
        lines.append("")
        lines += [f"- sample {sample.number}: {'; '.join(sample.misses)}" for sample in misses]
    else:
        lines += textwrap.wrap(f"No sample missed. Every worst error is within {LIMIT_PCT:g}%, no code was "
                               "clamped and every run gave its figures.", 100)
    lines += ["", "Samples", "-------", ""]
    rows = []
    for sample in samples:
        found = worst_of(sample.trimmed)
        seed = next((run.seed for run in [*sample.trimmed.values(), sample.model] if run.seed is not None), None)
        rows.append([
            sample.number,
            seed if seed is not None else "none",
            f"{v16_of(sample):.6f}" if v16_of(sample) is not None else "failed",
            f"{sample.trimmed[TEMPS[0]].figures['trim_code']:.0f}" if sample.trimmed[TEMPS[0]].figures else "failed",
            f"{found[0]:.3f}" if found else "failed",
            (f"{found[1]} C, {found[2]:.1f} V, {found[3]:.1f} mA"
             + ("" if all(run.figures for run in sample.trimmed.values()) else ", other run failed")) if found else "",
            f"{sample.model.figures['model_v16']:.6f}" if sample.model.figures else "failed",
            f"{(sample.model.figures['model_v16'] - v16_of(sample)) * 1e6:+.1f}"
            if sample.model.figures and v16_of(sample) is not None else "",
            "miss" if sample.misses else "ok",
        ])
    lines += table(["Sample", "Seed", "V16 (V)", "Code", "Worst (%)", "Where", "Model V16 (V)",
                    "Model - V16 (uV)", "Result"], rows)
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: report.py BUILD_FOLDER SAMPLES", file=sys.stderr)
        return 2
    build = Path(argv[1])
    if not re.fullmatch(r"\d+", argv[2]) or int(argv[2]) < 2:
        print(f"mismatch report: the sample count must be a whole number of at least 2, got {argv[2]!r}",
              file=sys.stderr)
        return 2
    print(f"mismatch report: reading {build}", file=sys.stderr, flush=True)
    samples = collect(build, int(argv[2]))
    text = render(build, samples)
    sys.stdout.write(text)
    print(f"mismatch report: {len(samples)} samples, {sum(1 for s in samples if s.misses)} misses",
          file=sys.stderr, flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (ReportError, OSError, ValueError) as error:
        print(f"mismatch report: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
