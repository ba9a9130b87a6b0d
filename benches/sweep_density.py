#!/usr/bin/env python3
# Worst point of the dense trimmed sweep against the sign-off sweep's points

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import trimmed  # noqa: E402
from trimmed import BenchError  # noqa: E402

TOLERANCE_PCT = 0.01


def plateau_values(log_text, schedule):
    """(VIN, load, VOUT) of every plateau of a dense run's second log."""
    names = [f"sweep_{index:03d}" for index in range(len(schedule))]
    values = trimmed.parse_values(log_text, names)
    extra = f"sweep_{len(schedule):03d}"
    if any(line.split()[:1] == [extra] for line in log_text.splitlines()):
        raise BenchError(f"the log holds more than {len(schedule)} plateaus, so it is not the dense sweep")
    return [(vin, load, values[name]) for (vin, load), name in zip(schedule, names)]


def compare(points, subset):
    """Worst point of all plateaus and of the subset, each as (error in %, VIN, load)."""
    wanted = set(subset)
    chosen = [point for point in points if (point[0], point[1]) in wanted]
    missing = wanted - {(vin, load) for vin, load, _ in chosen}
    if missing:
        raise BenchError(f"the dense sweep lacks the sign-off points {sorted(missing)}")
    return trimmed.worst_point(points), trimmed.worst_point(chosen)


def run_folders(folder):
    runs = sorted(path.parent for path in Path(folder).glob("*/trimmed.log"))
    if not runs:
        raise BenchError(f"no trimmed.log under {folder}")
    return runs


def main(argv):
    if len(argv) != 2:
        raise BenchError("usage: sweep_density.py FOLDER_OF_TRIMMED_RUNS")
    schedule = trimmed.sweep_schedule("dense")
    rows = []
    worst_gap = 0.0
    for run in run_folders(argv[1]):
        print(f"reading {run.name}", file=sys.stderr, flush=True)
        points = plateau_values((run / "trimmed.log").read_text(errors="replace"), schedule)
        dense, signoff = compare(points, trimmed.sweep_schedule("signoff"))
        gap = dense[0] - signoff[0]
        worst_gap = max(worst_gap, gap)
        rows.append((run.name, dense, signoff, gap))

    # one row a run, then the largest gap
    print("=" * 34 + "  " + "=" * 24 + "  " + "=" * 24 + "  " + "=" * 9)
    print(f"{'Run':34}  {'Dense worst':24}  {'Sign-off points worst':24}  {'Gap pp':9}")
    print("=" * 34 + "  " + "=" * 24 + "  " + "=" * 24 + "  " + "=" * 9)
    for name, dense, signoff, gap in rows:
        print(f"{name:34}  {dense[0]:.4f}% {dense[1]:.1f} V {dense[2] * 1e3:4.1f} mA    "
              f"{signoff[0]:.4f}% {signoff[1]:.1f} V {signoff[2] * 1e3:4.1f} mA    {gap:.4f}")
    print("=" * 34 + "  " + "=" * 24 + "  " + "=" * 24 + "  " + "=" * 9)
    print()
    verdict = "within" if worst_gap <= TOLERANCE_PCT else "over"
    print(f"{len(rows)} runs, largest gap {worst_gap:.4f} percentage points, {verdict} {TOLERANCE_PCT} pp.")
    return 0 if worst_gap <= TOLERANCE_PCT else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, OSError) as error:
        print(f"sweep_density: {error}", file=sys.stderr, flush=True)
        sys.exit(2)
