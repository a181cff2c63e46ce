# ---------------------------------------------------------------------------
# budget.py   mismatch budget of VREF held against runs
# ---------------------------------------------------------------------------

import argparse
import csv
import json
import math
import re
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from seawall.checks import CheckError, cell_body, corner_libraries
from seawall.kit import NUMBER, KitError, run_ngspice

SUM_BOUND       = 0.20
LINE_BOUND      = 0.20
RUN_SHARE       = 0.02
MOVE_SIGMAS     = 10.0
SAMPLES         = 300
SIGNOFF_SAMPLES = 30
TIGHT_RELTOL    = 1e-5
TYPICAL         = "tt"
SAMPLE_FIGURE   = "vref_mv"
QUANTITIES      = ("threshold", "current", "resistance")
TERM_TEXTS      = ("side", "quantity", "file", "parameter")
TERM_NUMBERS    = ("coefficient", "sigma", "sensitivity_v")
SAMPLE_FOLDER   = re.compile(r"^tt_temp_27_sample_(\d+)$")
SAMPLE_LINE     = re.compile(rf"^\s*{SAMPLE_FIGURE}\s*=\s*(\S+)\s*$")
MISMATCH_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rhigh")

# agreement of a recorded figure with the one recomputed from its terms
RECORD_TOLERANCE = 1e-6


class BudgetError(CheckError):
    pass


# ---------------------------------------------------------------------------
# Budget record
# ---------------------------------------------------------------------------

def number(mapping, field, where):
    if not isinstance(mapping, dict) or field not in mapping:
        raise BudgetError(f"{where} has no {field}")
    value = mapping[field]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BudgetError(f"{where}.{field} is {value!r}, not a finite number")
    return float(value)


def read_term(term, where):
    if not isinstance(term, dict):
        raise BudgetError(f"{where} is {term!r}, not a term")
    for field in TERM_TEXTS:
        if not isinstance(term.get(field), str) or not term[field]:
            raise BudgetError(f"{where} has no {field}")
    if term["quantity"] not in QUANTITIES:
        raise BudgetError(f"{where}.quantity is {term['quantity']!r}, not one of {' '.join(QUANTITIES)}")
    devices = term.get("devices")
    if not isinstance(devices, list) or not devices or not all(isinstance(name, str) for name in devices):
        raise BudgetError(f"{where} has no devices")
    figures = {field: number(term, field, where) for field in TERM_NUMBERS}
    if figures["sigma"] < 0:
        raise BudgetError(f"{where}.sigma is {figures['sigma']!r}, below zero")
    return {**term, **figures, "value_v": abs(figures["sigma"] * figures["sensitivity_v"])}


def read_budget(sizing):
    """The lines of the sizing's mismatch record, each recomputed from its terms."""
    record = sizing.get("mismatch") if isinstance(sizing, dict) else None
    if not isinstance(record, dict):
        raise BudgetError("sizing.json has no mismatch record")
    lines = record.get("lines")
    if not isinstance(lines, dict) or not lines:
        raise BudgetError("mismatch has no lines")

    read = {}
    for name, line in lines.items():
        where = f"mismatch.lines.{name}"
        terms = line.get("terms") if isinstance(line, dict) else None
        if not isinstance(terms, list) or not terms:
            raise BudgetError(f"{where} has no terms")
        terms = [read_term(term, f"{where}.terms[{index}]") for index, term in enumerate(terms)]
        value = math.sqrt(sum(term["value_v"] ** 2 for term in terms))
        recorded = number(line, "value_v", where)
        if not math.isclose(recorded, value, rel_tol=RECORD_TOLERANCE, abs_tol=1e-12):
            raise BudgetError(f"{where}.value_v is {recorded!r} V, not the root sum of squares of its terms, "
                              f"{value!r} V")
        read[name] = {"title": line.get("title", name), "terms": terms, "value_v": value}

    total = math.sqrt(sum(line["value_v"] ** 2 for line in read.values()))
    recorded = number(record, "sum_v", "mismatch")
    if not math.isclose(recorded, total, rel_tol=RECORD_TOLERANCE, abs_tol=1e-12):
        raise BudgetError(f"mismatch.sum_v is {recorded!r} V, not the root sum of squares of its lines, {total!r} V")
    if total <= 0:
        raise BudgetError("mismatch.sum_v is zero, so no line carries a sensitivity")
    for line in read.values():
        line["share"] = line["value_v"] ** 2 / total ** 2
    return read, total


def largest_line(lines):
    """Name of the greatest line, the first of equals."""
    if not lines:
        raise BudgetError("the budget has no lines")
    return max(lines, key=lambda name: lines[name]["value_v"])


def lines_to_run(lines):
    """Lines above their share of the variance, to be moved in dc runs, and the rest."""
    run = [name for name, line in lines.items() if line["share"] > RUN_SHARE]
    return run, [name for name in lines if name not in run]


# ---------------------------------------------------------------------------
# Holds
# ---------------------------------------------------------------------------

def within(figure, reference, bound):
    return abs(figure - reference) <= bound * abs(reference)


def hold_sum(total, sigma):
    """The budget's sum against the sigma of the samples, within SUM_BOUND of the latter."""
    if not math.isfinite(sigma) or sigma <= 0:
        raise BudgetError(f"sample sigma is {sigma!r} V, not above zero")
    return {"budget_v": total, "sample_sigma_v": sigma, "ratio": total / sigma, "bound": SUM_BOUND,
            "passed": within(total, sigma, SUM_BOUND)}


def hold_line(value, raised, lowered):
    """A line against half the VREF step between its moves up and down by MOVE_SIGMAS, per sigma."""
    for name, figure in (("raised", raised), ("lowered", lowered)):
        if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not math.isfinite(figure):
            raise BudgetError(f"the {name} run gave VREF of {figure!r}, not a finite number")
    measured = (raised - lowered) / (2 * MOVE_SIGMAS)
    return {"line_v": value, "run_v": measured, "ratio": measured / value if value else math.nan,
            "bound": LINE_BOUND, "passed": value > 0 and within(measured, value, LINE_BOUND)}


def sample_sigma(values, where):
    if len(values) < 2:
        raise BudgetError(f"{where}: {len(values)} samples, too few for a sigma")
    return statistics.stdev(values)


# ---------------------------------------------------------------------------
# Sample runs
# ---------------------------------------------------------------------------

def sample_value(log):
    """VREF in volts from one sample's run log, which must print it once as a number."""
    if not log.is_file():
        raise BudgetError(f"{log}: run log is missing")
    found = []
    for index, line in enumerate(log.read_text(errors="replace").splitlines(), start=1):
        match = SAMPLE_LINE.match(line)
        if match is None:
            continue
        if not re.fullmatch(NUMBER, match.group(1)):
            raise BudgetError(f"{log}: line {index} gives {SAMPLE_FIGURE} as {match.group(1)!r}, not a number")
        found.append(float(match.group(1)))
    if len(found) != 1:
        raise BudgetError(f"{log}: {len(found)} lines give {SAMPLE_FIGURE}, where one is expected")
    value = found[0] * 1e-3
    if not math.isfinite(value):
        raise BudgetError(f"{log}: {SAMPLE_FIGURE} is {found[0]!r}, not a finite number")
    return value


def read_samples(folder, count):
    """VREF of every sample of a signoff dc run, in seed order, seeds 1 to count."""
    folder = Path(folder)
    if not folder.is_dir():
        raise BudgetError(f"{folder}: no sample runs")
    seeds = {}
    for run in folder.iterdir():
        match = SAMPLE_FOLDER.match(run.name)
        if match:
            seeds[int(match.group(1))] = run
    missing = [seed for seed in range(1, count + 1) if seed not in seeds]
    if missing:
        raise BudgetError(f"{folder}: no run for sample {missing[0]} of {count}")
    extra = sorted(seed for seed in seeds if seed > count)
    if extra:
        raise BudgetError(f"{folder}: a run for sample {extra[0]}, beyond the {count} expected")
    return [sample_value(seeds[seed] / "run.log") for seed in range(1, count + 1)]


def signoff_samples(root, out, workers):
    """The fixed-seed dc run of signoff at tt on the schematic, one VREF a sample."""
    command = ["signoff", "sim", "signoff/bandgap.toml", "dc", "--corner", TYPICAL, "--schematic",
               "--samples", str(SAMPLES), "-j", str(workers), "--out", str(out)]
    done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    (Path(out).parent / "samples.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BudgetError(f"{' '.join(command)} exited with {done.returncode}, see {Path(out).parent / 'samples.log'}")
    return read_samples(Path(out) / "spec" / "dc", SAMPLES)


def signoff_figure(values_csv):
    """The sign-off run's sigma of its mismatch row, in volts, or None where no run lies there."""
    path = Path(values_csv)
    if not path.is_file():
        return None
    for line in path.read_text().splitlines():
        fields = next(csv.reader([line]), [])
        if fields[:1] == ["mismatch"]:
            if len(fields) < 4 or not re.fullmatch(NUMBER, fields[2]):
                raise BudgetError(f"{path}: mismatch row {line!r} gives no number")
            return float(fields[2]) * 1e-3
    raise BudgetError(f"{path}: no mismatch row")


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def instance_line(body, name):
    """Index and words of one device line of the body."""
    found = [index for index, line in enumerate(body) if line.split()[:1] == [f"X{name}"]]
    if len(found) != 1:
        raise BudgetError(f"netlist: {len(found)} instances X{name}, where one is expected")
    return found[0], body[found[0]].split()


def scaled(words, key, factor):
    for index, word in enumerate(words):
        match = re.fullmatch(rf"{key}=({NUMBER})u", word)
        if match:
            words[index] = f"{key}={float(match.group(1)) * factor:.9g}u"
            return words
    raise BudgetError(f"netlist: {words[0]} has no {key} in um")


def moves(terms, value, sigmas):
    """Each device's step along the line's own direction, MOVE_SIGMAS of the line in all."""
    steps = {}
    for term in terms:
        step = sigmas * term["sigma"] * (term["sensitivity_v"] * term["sigma"]) / value
        for device in term["devices"]:
            key = (device, term["quantity"])
            steps[key] = steps.get(key, 0.0) + step
    return steps


def moved_body(body, steps):
    """The body with each threshold as a gate source, each current as a width, each resistance as a length."""
    body = list(body)
    sources = []
    for (device, quantity), step in sorted(steps.items()):
        index, words = instance_line(body, device)
        if quantity == "threshold":
            shifted = f"{words[2]}_SHIFT_{device}"
            sources.append(f"VSHIFT_{device} {shifted} {words[2]} {step:.9g}")
            words[2] = shifted
        elif quantity == "current":
            words = scaled(words, "w", 1 + step)
        else:
            words = scaled(words, "l", 1 + step)
        body[index] = " ".join(words)
    return body + sources


def dc_deck(body, corner, options=()):
    return "\n".join([
        "* seawall mismatch budget, one dc run of the closed loop",
        *corner_libraries(corner), f".temp {corner['temperature_c']:g}", "", *body, "",
        f"VDD VDD 0 {corner['vdd_v']:g}", "VGROUND VSS 0 0",
        f".nodeset v(GATE)={corner['gate_v']:.4f}", *options,
        "", ".control", "set num_threads=1", "op", "let vref_v = v(VREF)", "print vref_v", ".endc", ".end", ""])


def unmatched_body(body, held):
    """The body with the kit's mismatch switched off in every device but the held ones."""
    changed = []
    for line in body:
        words = line.split()
        if (words and words[0].startswith("X") and words[0][1:] not in held
                and any(model in words for model in MISMATCH_MODELS)):
            line = f"{line} mm_ok=0"
        changed.append(line)
    return changed


def sample_deck(body, corner, seed):
    libraries = [f"{line}_mismatch" for line in corner_libraries(corner)]
    return "\n".join([
        f"* seawall mismatch budget, sample {seed}", *libraries, f".option seed={seed}",
        f".temp {corner['temperature_c']:g}", "", *body, "",
        f"VDD VDD 0 {corner['vdd_v']:g}", "VGROUND VSS 0 0",
        f".nodeset v(GATE)={corner['gate_v']:.4f}",
        "", ".control", "set num_threads=1", "op", "let vref_v = v(VREF)", "print vref_v", ".endc", ".end", ""])


def vref_of(deck, folder):
    try:
        return run_ngspice(deck, folder, ("vref_v",))["vref_v"]
    except KitError as error:
        raise BudgetError(str(error)) from None


# ---------------------------------------------------------------------------
# Whole check
# ---------------------------------------------------------------------------

def timed(action):
    start = time.monotonic()
    result = action()
    return result, time.monotonic() - start


def run_budget(root, block_dir, workers, signoff_values=None):
    root, block_dir = Path(root), Path(block_dir)
    path = block_dir / "sizing.json"
    if not path.is_file():
        raise BudgetError(f"{path}: sizing is missing")
    sizing = json.loads(path.read_text())
    corner = sizing.get("corners", {}).get(TYPICAL)
    if not isinstance(corner, dict):
        raise BudgetError(f"{path}: no corner {TYPICAL}")
    body = cell_body(block_dir / "bandgap.spice", "bandgap")
    lines, total = read_budget(sizing)
    runs = block_dir / "budget"
    run, listed = lines_to_run(lines)
    tight = (f".options reltol={TIGHT_RELTOL:g}",)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        # ten-sigma runs of each line above its share
        def moved(name, sign):
            line = lines[name]
            deck = dc_deck(moved_body(body, moves(line["terms"], line["value_v"], sign * MOVE_SIGMAS)), corner, tight)
            return timed(lambda: vref_of(deck, runs / "moved" / f"{name}_{'up' if sign > 0 else 'down'}"))

        base, base_seconds = timed(lambda: vref_of(dc_deck(body, corner, tight), runs / "moved" / "base"))
        started = {name: (pool.submit(moved, name, 1), pool.submit(moved, name, -1)) for name in run}
        held = {}
        for name, (up, down) in started.items():
            (raised, up_seconds), (lowered, down_seconds) = up.result(), down.result()
            held[name] = {**hold_line(lines[name]["value_v"], raised, lowered), "raised_v": raised,
                          "lowered_v": lowered, "seconds": up_seconds + down_seconds}

        # every device against the sinks alone, with the kit's fixed seeds
        sinks = {device for term in lines["sinks"]["terms"] for device in term["devices"]}
        alone = unmatched_body(body, sinks)
        start = time.monotonic()
        draws = list(pool.map(lambda seed: vref_of(sample_deck(alone, corner, seed), runs / "sinks" / f"{seed}"),
                              range(1, SAMPLES + 1)))
        sinks_seconds = time.monotonic() - start

    samples, samples_seconds = timed(lambda: signoff_samples(root, runs / "samples", workers))
    sigma = sample_sigma(samples, "signoff samples")
    first = sample_sigma(samples[:SIGNOFF_SAMPLES], "first signoff samples")
    sinks_sigma = sample_sigma(draws, "sinks alone")
    result = {
        "lines": {name: {"title": line["title"], "value_v": line["value_v"], "share": line["share"],
                         "run": held.get(name)} for name, line in lines.items()},
        "largest": largest_line(lines),
        "listed_not_run": listed,
        "base_vref_v": base, "base_seconds": base_seconds,
        "sum": {**hold_sum(total, sigma), "samples": SAMPLES, "seconds": samples_seconds,
                "first_samples_sigma_v": first,
                "signoff_sigma_v": signoff_figure(signoff_values) if signoff_values else None},
        "sinks_alone": {**hold_sum(lines["sinks"]["value_v"], sinks_sigma), "samples": SAMPLES,
                        "seconds": sinks_seconds},
    }
    result["passed"] = (result["sum"]["passed"] and result["sinks_alone"]["passed"]
                        and all(entry["passed"] for entry in held.values()))
    (block_dir / "budget.json").write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
    return result


def report(result):
    rows = [f"{'line':10s} {'budget mV':>10s} {'share':>7s} {'run mV':>9s} {'ratio':>6s} {'s':>6s}"]
    for name, line in sorted(result["lines"].items(), key=lambda item: -item[1]["value_v"]):
        run = line["run"]
        moved = (f"{run['run_v'] * 1e3:9.4f} {run['ratio']:6.3f} {run['seconds']:6.1f}" if run
                 else f"{'not run':>9s}")
        rows.append(f"{name:10s} {line['value_v'] * 1e3:10.4f} {line['share'] * 100:6.2f}% {moved}")
    total, alone = result["sum"], result["sinks_alone"]
    signoff = total["signoff_sigma_v"]
    rows += [f"sum {total['budget_v'] * 1e3:.3f} mV against {total['sample_sigma_v'] * 1e3:.3f} mV on "
             f"{total['samples']} samples ({total['ratio']:.3f}, {total['seconds']:.0f} s), "
             f"first {SIGNOFF_SAMPLES} samples {total['first_samples_sigma_v'] * 1e3:.3f} mV, sign-off run "
             + (f"{signoff * 1e3:.3f} mV" if signoff is not None else "not found"),
             f"sinks {alone['budget_v'] * 1e3:.3f} mV against {alone['sample_sigma_v'] * 1e3:.3f} mV with the sinks "
             f"alone ({alone['ratio']:.3f}, {alone['seconds']:.0f} s)",
             "BUDGET PASS" if result["passed"] else "BUDGET FAIL"]
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="seawall.budget", description="mismatch budget of VREF against runs")
    parser.add_argument("block", nargs="?", default="bandgap")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--signoff-values", default="build/signoff/bandgap/spec/values.csv")
    args = parser.parse_args(argv)
    try:
        result = run_budget(Path.cwd(), Path("build") / args.block, args.workers, args.signoff_values)
    except CheckError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 2
    print(report(result))
    return 0 if result["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
