#!/usr/bin/env python3
"""Record of the pull-up error's copy and search terms over mismatch samples, from the run folders of make mismatch-terms."""
import argparse
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
VDD_PARAMETER = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.I)
FAILED_RUN = re.compile(r"runs? failed|not measured|exited with", re.I)

# the project's goal for the pull-up error: quantisation bound plus 3 sigma of the random terms
GOAL_PCT = 3.0


class RecordError(Exception):
    pass


def figures_in(path):
    """{name: [printed values]} of the lines 'name = value' in one log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match[1], []).append(match[2])
    return found


def figure(found, name, where):
    values = found.get(name)
    if not values:
        raise RecordError(f"{where} prints no {name}")
    if len(set(values)) > 1:
        raise RecordError(f"{where} prints {name} {len(values)} times with different values")
    try:
        value = float(values[0])
    except ValueError:
        raise RecordError(f"{where} prints {name} = {values[0]}, not a number")
    if not math.isfinite(value):
        raise RecordError(f"{where} prints {name} = {values[0]}")
    return value


def notes_in(path):
    try:
        return [line.strip() for line in Path(path).read_text().splitlines() if line.startswith("note:")]
    except OSError:
        return []


def supply_of(deck):
    """OVDD of a run, from the .param vdd line of the deck that signoff wrote."""
    try:
        lines = Path(deck).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {deck}: {error.strerror}")
    values = {match[1] for match in map(VDD_PARAMETER.match, lines) if match}
    if len(values) != 1:
        raise RecordError(f"{deck} sets vdd {len(values)} ways")
    try:
        return float(values.pop())
    except ValueError:
        raise RecordError(f"{deck} sets vdd to no number")


def sample_folders(bench_folder, corner, samples, vdd=None):
    """Folders of samples 1 to samples of one corner; with vdd, those run at that supply where the
    bench sweeps it."""
    prefix = f"{corner}_sample_"
    if vdd is not None:
        for folder in bench_folder.glob(f"{corner}_vdd_*_sample_1"):
            label = folder.name[len(f"{corner}_vdd_"):-len("_sample_1")]
            try:
                swept = float(label)
            except ValueError:
                raise RecordError(f"{folder} names no supply")
            if abs(swept - vdd) < 1e-9:
                prefix = f"{corner}_vdd_{label}_sample_"
    folders = [bench_folder / f"{prefix}{number}" for number in range(1, samples + 1)]
    missing = [folder.name for folder in folders if not folder.is_dir()]
    if missing:
        raise RecordError(f"{bench_folder} has no {', '.join(missing)}")
    return folders


def mean(values):
    return sum(values) / len(values)


def covariance(first, second):
    if len(first) < 2:
        raise RecordError("a sigma needs at least two samples")
    first_mean, second_mean = mean(first), mean(second)
    return sum((x - first_mean) * (y - second_mean) for x, y in zip(first, second)) / (len(first) - 1)


def sigma(values):
    return math.sqrt(covariance(values, values))


def calibrate_samples(folder, corner, samples):
    bench = folder / "spec" / "calibrate"
    rows = []
    vdds = set()
    for sample in sample_folders(bench, corner, samples):
        where = f"calibrate {sample.name}"
        run = figures_in(sample / "run.log")
        post = figures_in(sample / "post.log")
        try:
            copy = figure(post, "pu_copy_error_pct", f"{where} post.log")
            search = figure(post, "pu_search_error_pct", f"{where} post.log")
        except RecordError as error:
            notes = notes_in(sample / "post.log")
            raise RecordError(str(error) + (f" ({'; '.join(notes)})" if notes else ""))
        rows.append({"sample": sample.name, "code_pu": int(figure(post, "code_pu", f"{where} post.log")),
                     "copy": copy, "search": search,
                     "total": figure(run, "pu_error_pct", f"{where} run.log")})
        vdds.add(supply_of(sample / "run.sp"))
    if len(vdds) != 1:
        raise RecordError(f"the calibrate samples at {corner} ran at {len(vdds)} supplies")
    return rows, vdds.pop()


def offset_samples(folder, corner, samples, vdd):
    bench = folder / "spec" / "offset"
    values = []
    for sample in sample_folders(bench, corner, samples, vdd):
        if abs(supply_of(sample / "run.sp") - vdd) > 1e-9:
            raise RecordError(f"offset {sample.name} ran at another supply than {vdd:g} V")
        values.append(figure(figures_in(sample / "run.log"), "offset_mv", f"offset {sample.name} run.log"))
    return values


def replica_steps(folder, corner):
    log = folder / "spec" / "replica" / corner / "run.log"
    found = figures_in(log)
    return figure(found, "step_p_pct", f"replica {corner} run.log"), figure(found, "step_max_pct", f"replica {corner} run.log")


def corner_terms(runs, corner, samples, offset_count):
    rows, vdd = calibrate_samples(runs / f"calibrate_{corner}", corner, samples)
    offsets = offset_samples(runs / f"offset_{corner}", corner, offset_count, vdd)
    step_p, step_max = replica_steps(runs / f"replica_{corner}", corner)

    copy = [row["copy"] for row in rows]
    search = [row["search"] for row in rows]
    total = [row["total"] for row in rows]
    terms = {"corner": corner, "vdd": vdd, "rows": rows, "offsets": offsets, "samples": len(rows),
             "step_p_pct": step_p, "step_max_pct": step_max}
    for name, values in (("copy", copy), ("search", search), ("total", total)):
        terms[f"{name}_mean"] = mean(values)
        terms[f"{name}_sigma"] = sigma(values)
    terms["covariance"] = covariance(copy, search)
    terms["sum_variance"] = terms["copy_sigma"] ** 2 + terms["search_sigma"] ** 2 + 2 * terms["covariance"]
    terms["total_variance"] = terms["total_sigma"] ** 2

    # a comparator offset moves the balance on ZQ, and dR/R = 4 dV/OVDD there
    terms["offset_sigma_mv"] = sigma(offsets)
    terms["offset_term_pct"] = 100 * 4 * terms["offset_sigma_mv"] * 1e-3 / vdd
    terms["offset_share"] = (terms["offset_term_pct"] ** 2 / terms["search_sigma"] ** 2
                             if terms["search_sigma"] > 0 else math.inf)
    terms["bound_pct"] = step_p / 2
    terms["random_sigma_pct"] = math.hypot(terms["copy_sigma"], terms["offset_term_pct"])
    terms["goal_random_pct"] = terms["bound_pct"] + 3 * terms["random_sigma_pct"]
    terms["goal_total_pct"] = terms["bound_pct"] + 3 * terms["total_sigma"]
    return terms


def corner_text(terms):
    lines = [f"{terms['corner']}, OVDD {terms['vdd']:g} V",
             f"  calibrate samples: {terms['samples']}"]
    for label, name in (("a, driver unit against replica A (pu_copy_error_pct)", "copy"),
                        ("b, replica A against the reference (pu_search_error_pct)", "search"),
                        ("total (pu_error_pct)", "total")):
        lines.append(f"  {label}: mean {terms[f'{name}_mean']:+.4f} %, sigma {terms[f'{name}_sigma']:.4f} %")
    lines += [
        f"  covariance of a and b: {terms['covariance']:+.6f} %^2",
        f"  sigma_a^2 + sigma_b^2 + 2 cov = {terms['sum_variance']:.6f} %^2 against sigma_total^2 = "
        f"{terms['total_variance']:.6f} %^2, difference {terms['sum_variance'] - terms['total_variance']:+.6f} %^2",
        f"  comparator offset: {len(terms['offsets'])} samples at {terms['vdd']:g} V, sigma {terms['offset_sigma_mv']:.4f} mV",
        f"  offset term 4 sigma_vos/OVDD: {terms['offset_term_pct']:.4f} %, {100 * terms['offset_share']:.1f}% of var(b)",
        f"  quantisation bound, half of step_p_pct {terms['step_p_pct']:.4g} %: {terms['bound_pct']:.4f} % "
        f"(step_max_pct {terms['step_max_pct']:.4g} %)",
        f"  goal, bound + 3 sigma within {GOAL_PCT:g} %:",
        f"    sigma of the random terms, root sum of squares of sigma_a and the offset term, "
        f"{terms['random_sigma_pct']:.4f} %: {terms['goal_random_pct']:.4f} %, "
        f"{GOAL_PCT - terms['goal_random_pct']:+.4f} % from {GOAL_PCT:g} %, "
        f"{'met' if terms['goal_random_pct'] <= GOAL_PCT else 'missed'}",
        f"    sigma_total {terms['total_sigma']:.4f} %: {terms['goal_total_pct']:.4f} %, "
        f"{GOAL_PCT - terms['goal_total_pct']:+.4f} % from {GOAL_PCT:g} %, "
        f"{'met' if terms['goal_total_pct'] <= GOAL_PCT else 'missed'}",
        "  samples: code_pu, a %, b %, total %",
    ]
    lines += [f"    {row['sample']}: {row['code_pu']}, {row['copy']:+.4f}, {row['search']:+.4f}, {row['total']:+.4f}"
              for row in terms["rows"]]
    lines.append("  offset_mv: " + ", ".join(f"{value:+.4f}" for value in terms["offsets"]))
    return lines


def read_statuses(runs):
    """(name, exit status, failure lines of its log) of every signoff sim that the target ran."""
    path = runs / "status.txt"
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")
    statuses = []
    for fields in rows:
        if len(fields) != 2 or not fields[1].lstrip("-").isdigit():
            raise RecordError(f"{path}: cannot read '{' '.join(fields)}'")
        log = runs / f"{fields[0]}.log"
        try:
            failures = [line.strip() for line in log.read_text().splitlines() if FAILED_RUN.search(line)]
        except OSError:
            failures = [f"no log {log}"]
        statuses.append((fields[0], int(fields[1]), failures))
    return statuses


def record(runs, corners, samples, offset_samples_count, source):
    """The record's lines and whether every run and sample gave its figures."""
    problems = []
    try:
        statuses = read_statuses(runs)
    except RecordError as error:
        statuses = []
        problems.append(str(error))
    for name, _, failures in statuses:
        problems += [f"{name}: {line}" for line in failures]

    blocks = []
    for corner in corners:
        try:
            blocks.append(corner_text(corner_terms(runs, corner, samples, offset_samples_count)))
        except RecordError as error:
            problems.append(f"{corner}: {error}")
            blocks.append([f"{corner}: no figures, {error}"])

    lines = [f"# written by make mismatch-terms from commit {source}: the pull-up error split into a, the driver "
             f"unit against replica A at the same code, and b, A against the reference, over {samples} fixed-seed "
             f"mismatch samples of the calibrate bench, with {offset_samples_count} samples of the offset bench and "
             "one run of the replica bench at each corner",
             "# signoff sim exit status: " + ", ".join(f"{name} {status}" for name, status, _ in statuses)]
    if problems:
        lines.append("# failed: " + "; ".join(problems))
    for block in blocks:
        lines += [""] + block
    return lines, not problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder of the runs, with status.txt and one log and --out folder a run")
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--samples", type=int, required=True, help="calibrate samples a corner")
    parser.add_argument("--offset-samples", type=int, required=True)
    parser.add_argument("--source", required=True, help="commit, and whether the tree had uncommitted changes")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    lines, complete = record(args.runs, args.corner, args.samples, args.offset_samples, args.source)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
