"""Each block's shortest bench at the crossings, judged against the rows of the sign-off."""
import argparse
import os
import re
import subprocess
import sys
import tomllib

CONFIG = "benches/crossings.toml"
SIGNOFF = "signoff/natrail.toml"
OUT = "build/crossings"

# each bench's sweep, and the figures every run of it must print
BENCHES = {
    "loop": ("iload=0,15m", ["pm_deg", "crossover_mhz", "zout_range0_ohm", "zout_range1_ohm"]),
    "delay": ("range_sel=0,1", ["delay_up_ns", "delay_down_ns"]),
    "system": ("range_sel=0", ["vout_mean_v", "fsw_mhz", "ripple_mv", "eff_pct", "inductor_share_pct"]),
    "trip": ("range_sel=0,1", ["high_ratio", "low_ratio"]),
    "conveyor": ("range_sel=0", ["pm_deg"]),
    "disable": ("disable_case=0", ["vout_v", "iin_ua"]),
    "startup": ("iload=0,15m", ["settle_us", "peak_mv", "rating_margin_v", "ground_bounce_mv"]),
}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+.\deE]+)(meg|[fpnumkg])?", str(text).strip().lower())
    if not match:
        return float(text)
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def load(path):
    with open(path, "rb") as file:
        config = tomllib.load(file)
    if "include" in config:
        included = load(config["include"])
        for key in ("corner", "spec", "bench"):
            config[key] = included.get(key, []) + config.get(key, [])
    return config


def run_lines(text):
    """Each run's line of signoff sim: 'BENCH CORNER [NAME=VALUE]: figure=value, ...'."""
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) (\w+)((?: \w+=\S+)*): (.*)", line.strip())
        if not match:
            continue
        items = [re.fullmatch(r"(\w+)=(\S+)", item) for item in match.group(4).split(", ")]
        figures = {item.group(1): item.group(2) for item in items if item} if all(items) else {}
        settings = dict(item.split("=") for item in match.group(3).split())
        yield match.group(1), match.group(2), settings, figures, match.group(4)


def applies(row, deck, corner, settings, signoff_decks):
    """A row of the sign-off judges a figure of this run if it reads the same deck under conditions the run meets."""
    bench = row["figure"].split(".")[0]
    if signoff_decks.get(bench) != deck or row.get("corners") == ["tt"]:
        return False
    for name, values in row.get("at", {}).items():
        values = [number(value) for value in (values if isinstance(values, list) else [values])]
        here = corner.get(name) if name in ("vdd", "temp") else settings.get(name)
        if here is None or not any(abs(number(here) - value) <= 1e-9 * max(1.0, abs(value)) for value in values):
            return False
    return True


def verdict(row, value):
    held = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
    bounds = " to ".join(str(row[key]) for key in ("min", "max") if key in row)
    bounds = bounds if "min" in row and "max" in row else ("at least " if "min" in row else "at most ") + bounds
    if row.get("stretch"):
        return f"{row['name']} (stretch, {bounds}) {'reached' if held else 'not reached'}", held
    return f"{row['name']} ({bounds}) {'held' if held else 'MISSED'}", held


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", dest="jobs", default="4", help="cores for signoff sim")
    args = parser.parse_args()
    crossings = load(CONFIG)
    signoff = load(SIGNOFF)
    corners = {corner["name"]: corner for corner in crossings["corner"]}
    decks = {bench["name"]: bench.get("deck") for bench in crossings["bench"]}
    signoff_decks = {bench["name"]: bench.get("deck") for bench in signoff["bench"]}
    results, failures, misses = [], [], 0
    os.makedirs(OUT, exist_ok=True)

    for bench, (sweep, wanted) in BENCHES.items():
        command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--at", sweep,
                   "-j", args.jobs, "--out", f"{OUT}/{bench}"]
        print(" ".join(command), flush=True)
        done = subprocess.run(command, capture_output=True, text=True)
        with open(f"{OUT}/{bench}.log", "w") as log:
            log.write(done.stdout + done.stderr)
        print(done.stdout + done.stderr, flush=True)
        if done.returncode:
            failures.append(f"signoff sim {bench} exited with {done.returncode}")
        count = {name: 0 for name in corners}
        for name, corner, settings, figures, text in run_lines(done.stdout):
            if name != bench or corner not in corners:
                continue
            missing = [figure for figure in wanted if figure not in figures]
            if missing:
                failures.append(f"{bench} {corner} {' '.join(f'{k}={v}' for k, v in settings.items())}: no {', '.join(missing)} ({text})")
                results.append((bench, corner, settings, "run failed", "none"))
                continue
            count[corner] += 1
            judged = []
            for row in signoff["spec"]:
                figure = row["figure"].split(".")[1]
                if figure in figures and applies(row, decks[bench], corners[corner], settings, signoff_decks):
                    words, held = verdict(row, number(figures[figure]))
                    judged.append(words)
                    misses += not held and not row.get("stretch")
            shown = ", ".join(f"{figure} {figures[figure]}" for figure in wanted)
            results.append((bench, corner, settings, shown, ", ".join(judged) or "no row"))
        runs = len(sweep.split("=")[1].split(","))
        for corner, seen in count.items():
            if seen != runs:
                failures.append(f"{bench} {corner}: {seen} of {runs} runs gave every figure")

    lines = ["# Runs at the crossings", "",
             f"Schematic, from `make crossings` (`signoff sim {CONFIG}`). Rows are those of {SIGNOFF} that read the same deck "
             "under the run's conditions; rows of the typical corner alone are left out.", "",
             "| crossing | process | vdd | temp | res and cap |", "|---|---|---|---|---|"]
    for name, corner in corners.items():
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | {corner['res']} |")
    lines += ["", "| bench | crossing | setting | figures | rows |", "|---|---|---|---|---|"]
    for bench, corner, settings, shown, judged in results:
        setting = " ".join(f"{key}={value}" for key, value in settings.items())
        lines.append(f"| {bench} | {corner} | {setting} | {shown} | {judged} |")
    lines += ["", f"Values that miss a row: {misses}."]
    lines += [f"Failed: {failure}." for failure in failures]
    with open(f"{OUT}/summary.md", "w") as summary:
        summary.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    # a missed row is a result to report, so only a run that failed fails the target
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
