"""The mismatch rows of the ac bench over many samples at the typical corner, outside CI."""

import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import files, spice

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_37c_1v80"
SAMPLES = 500
CONFIG = "signoff/ina.toml"
LIMITS = "signoff/ina.limits.toml"
RUNS = "build/signoff/ina.sim.ac/spec"


class MonteCarloError(RuntimeError):
    pass


def mismatch_rows(limits):
    """Rows of the ac bench that ask for mismatch samples at the typical corner."""
    path = Path(limits)
    data = files.read_toml(path, "limits file", MonteCarloError)
    rows = []
    for row in data.get("spec", []):
        if not row.get("samples") or not str(row.get("figure", "")).startswith("ac."):
            continue
        if "corners" in row and CORNER not in row["corners"]:
            continue
        if "min" not in row and "max" not in row:
            raise MonteCarloError(f"{path}: row {row.get('name')!r} has no limit")
        rows.append({"name": row["name"], "figure": row["figure"][len("ac."):],
                     "min": row.get("min"), "max": row.get("max"),
                     "statistic": row.get("statistic"), "unit": row.get("unit", "")})
    if not rows:
        raise MonteCarloError(f"{path} has no mismatch row of the ac bench at {CORNER}")
    return rows


def read_samples(runs, rows):
    """Each row's figure per sample.

    signoff sim writes every counted sample of a row to values.csv and leaves void runs out, so the
    samples it counted come from there. A row judged by a statistic keeps only that statistic in
    values.csv, so its figure per sample is read from the logs of the counted samples.
    """
    table = Path(runs) / "values.csv"
    if not table.is_file():
        raise MonteCarloError(f"no values file at {table}")
    values = {row["name"]: {} for row in rows}
    with table.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MonteCarloError(f"{table} lacks the columns row, where and value")
        for line in reader:
            match = re.fullmatch(rf"{CORNER} sample (\d+)", line["where"] or "")
            if line["row"] in values and match:
                what = f"{table}: row {line['row']}, sample {match.group(1)}"
                values[line["row"]][int(match.group(1))] = spice.number(line["value"], what, MonteCarloError)
    counted = {sample for row in rows if not row["statistic"] for sample in values[row["name"]]}
    if not counted:
        raise MonteCarloError(f"{table} holds no sample of a row judged sample by sample, so the counted "
                              "runs are unknown")
    for row in rows:
        if not row["statistic"]:
            continue
        for sample in sorted(counted):
            log = Path(runs) / "ac" / f"{CORNER}_sample_{sample}" / "run.log"
            if not log.is_file():
                raise MonteCarloError(f"no log at {log}")
            text = log.read_text(errors="replace")
            values[row["name"]][sample] = spice.figures(text, [row["figure"]], MonteCarloError)[row["figure"]]
    for name, found in values.items():
        if not found:
            raise MonteCarloError(f"{table} holds no sample of row {name}")
    return values


def margin(row, value):
    """How far a value lies inside the row's limits; negative outside."""
    sides = []
    if row["min"] is not None:
        sides.append(value - row["min"])
    if row["max"] is not None:
        sides.append(row["max"] - value)
    return min(sides)


def judge(row, values, samples):
    """Yield, worst sample and spread of one row; a sample without a value counts as a failure."""
    missing = [sample for sample in range(1, samples + 1) if sample not in values]
    extra = sorted(set(values) - set(range(1, samples + 1)))
    if extra:
        raise MonteCarloError(f"row {row['name']}: samples {extra} lie outside 1 to {samples}")
    met = sum(1 for value in values.values() if margin(row, value) >= 0)
    worst = min(values, key=lambda sample: (margin(row, values[sample]), sample))
    numbers = list(values.values())
    mean = sum(numbers) / len(numbers)
    sigma = math.sqrt(sum((x - mean) ** 2 for x in numbers) / (len(numbers) - 1)) if len(numbers) > 1 else 0.0
    result = {"name": row["name"], "unit": row["unit"], "samples": samples, "measured": len(values),
              "missing": missing, "yield": met / samples, "worst": values[worst], "worst_sample": worst,
              "mean": mean, "sigma": sigma, "statistic": row["statistic"]}
    if row["statistic"] == "3sigma":
        spread = [mean - 3 * sigma, mean + 3 * sigma]
        result["three_sigma"] = spread
        result["passed"] = not missing and min(margin(row, x) for x in spread) >= 0
    else:
        result["passed"] = not missing and met == samples
    return result


def seed_of(folder):
    """The seed that signoff gave a sample's run, from its deck."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise MonteCarloError(f"no deck at {deck}")
    match = re.search(r"^\.option seed=(\d+)", deck.read_text(), re.M)
    if not match:
        raise MonteCarloError(f"{deck} sets no seed")
    return int(match.group(1))


RULE = "=================== ================================== ======= ========= =============== =========="


def _line(cells):
    widths = [len(part) for part in RULE.split(" ")]
    return " ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()


def limit_text(row):
    parts = []
    if row["min"] is not None:
        parts.append(f"at least {row['min']:g}")
    if row["max"] is not None:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def report(rows, results, seeds, command, commit):
    lines = [".. generated by make mc-long (python -m stagm.mc_long); do not edit",
             "", "Mismatch over 500 samples", "=========================", "",
             f"The mismatch rows of the ac bench at {CORNER}, run with ``{command}`` at commit {commit}. "
             "A sample whose run gave no value counts as a failed sample. The limits are the "
             "specification's.", "",
             RULE, _line(("row", "limit", "yield", "samples", "worst (sample)", "seed")), RULE]
    for row, result in zip(rows, results):
        lines.append(_line((row["name"], f"{limit_text(row)} {row['unit']}", f"{100 * result['yield']:.1f} %",
                            f"{result['measured']}/{result['samples']}",
                            f"{result['worst']:.4g} ({result['worst_sample']})", str(seeds[row["name"]]))))
    lines.append(RULE)
    lines.append("")
    for result in results:
        text = (f"{result['name']}: mean {result['mean']:.4g} {result['unit']}, sigma {result['sigma']:.4g} "
                f"{result['unit']}")
        if "three_sigma" in result:
            low, high = result["three_sigma"]
            text += f", mean minus and plus three sigma {low:.4g} to {high:.4g} {result['unit']}"
        text += ", met" if result["passed"] else ", missed"
        if result["missing"]:
            text += f"; samples without a value: {', '.join(map(str, result['missing']))}"
        lines.append(text + ".")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stagm.mc_long", description=__doc__)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--out", default="doc/mc_long.rst")
    arguments = parser.parse_args(argv)
    rows = mismatch_rows(ROOT / LIMITS)
    command = f"signoff sim {CONFIG} ac --corner {CORNER} --schematic --samples {arguments.samples}"
    shutil.rmtree(ROOT / RUNS, ignore_errors=True)
    run = subprocess.run(command.split(), cwd=ROOT, capture_output=True, text=True)
    # signoff sim exits 1 when a row is missed, which is a result; anything else is a failed run
    if run.returncode not in (0, 1) or "Not a sign-off." not in run.stdout:
        sys.exit(f"stagm.mc_long: {command} failed:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    values = read_samples(ROOT / RUNS, rows)
    results = [judge(row, values[row["name"]], arguments.samples) for row in rows]
    seeds = {result["name"]: seed_of(ROOT / RUNS / "ac" / f"{CORNER}_sample_{result['worst_sample']}")
             for result in results}
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--", "benches", "netlist", "signoff"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    if changed:
        commit += " with uncommitted changes to the bench, netlist or configuration"
    Path(ROOT / arguments.out).write_text(report(rows, results, seeds, command, commit) + "\n")
    print(f"stagm.mc_long: wrote {arguments.out}")


if __name__ == "__main__":
    main()
