"""Short benches at the crossings of the ranges"""

import csv
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

OUTPUT = Path("build/crossings")
PARALLEL = 2
EXTRA_ARGUMENTS = {"pixel": ["--samples", "0"]}

ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*)$")


def read_config(config):
    """Return the configuration's own corners, its name and the corners each row names."""
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    corners = [corner["name"] for corner in settings.get("corner", [])]
    return corners, settings.get("name", Path(config).stem), row_corners(config)


def row_corners(config):
    """Follow the includes and map each row to the corners it names, or None for every corner."""
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    rows = {spec["name"]: spec.get("corners") for spec in settings.get("spec", [])}
    included = settings.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        rows.update(row_corners(path))
    return rows


def parse(bench, corner, text):
    """Return the figures, the rows and any error line of one run's output."""
    figures, rows, errors = {}, {}, []
    prefix = f"{bench} {corner}"
    for line in text.splitlines():
        if "Error:" in line or line.startswith("SIGNOFF ERROR"):
            errors.append(line.strip())
        match = ROW_LINE.match(line)
        if match:
            name, status, rest = match.groups()
            value, _, limit = rest.partition(" (")
            limit = limit.split(")")[0]
            rows[name] = (status.split(" on the ")[0], value.strip(), limit)
            continue
        if line.startswith(prefix) and ": " in line:
            body = line.split(": ", 1)[1]
            if "Error:" in body or "ngspice:" in body:
                continue
            for item in body.split(", "):
                if "=" in item:
                    key, value = item.split("=", 1)
                    figures[key.strip()] = value.strip()
    return figures, rows, errors


def log_errors(folder):
    """Return lines that start with Error: in the kept ngspice logs."""
    found = []
    for log in sorted(folder.rglob("run.log")):
        for line in log.read_text(errors="replace").splitlines():
            if line.strip().startswith("Error:"):
                found.append(f"{log.parent.name}: {line.strip()}")
    return found


class Run:
    def __init__(self, config, name, bench, corner):
        self.config, self.bench, self.corner = config, bench, corner
        self.source = Path("build/signoff") / f"{name}.sim.{bench}"
        self.keep = OUTPUT / "runs" / f"{bench}.{corner}"
        self.figures, self.rows, self.errors = {}, {}, []
        self.complete = False
        self.seconds = 0.0

    def start(self):
        self.keep.parent.mkdir(parents=True, exist_ok=True)
        self.output = open(OUTPUT / "runs" / f"{self.bench}.{self.corner}.out", "w")
        command = ["signoff", "sim", self.config, self.bench, "--corner", self.corner]
        command += EXTRA_ARGUMENTS.get(self.bench, [])
        self.output.write(" ".join(command) + "\n")
        self.output.flush()
        self.began = time.monotonic()
        self.process = subprocess.Popen(command, stdout=self.output, stderr=subprocess.STDOUT, text=True)

    def finish(self):
        self.seconds = time.monotonic() - self.began
        self.output.close()
        text = (OUTPUT / "runs" / f"{self.bench}.{self.corner}.out").read_text(errors="replace")
        self.figures, self.rows, self.errors = parse(self.bench, self.corner, text)

        # Keep the run folder, since the next run of the same bench empties it
        if self.keep.exists():
            shutil.rmtree(self.keep)
        if self.source.exists():
            shutil.copytree(self.source, self.keep)
            self.errors += log_errors(self.keep)

        # Accept exit 1 only when a missed row explains it
        code = self.process.returncode
        missed = any(status == "missed" for status, _, _ in self.rows.values())
        unknown = [name for name, (status, _, _) in self.rows.items() if status not in ("met", "missed")]
        self.complete = (
            bool(self.figures)
            and not self.errors
            and not unknown
            and (code == 0 or (code == 1 and missed))
        )
        if not self.complete and not self.errors:
            self.errors.append(f"signoff exited {code} with {len(self.figures)} figures")


def schedule(runs, named):
    """Run at most PARALLEL at once and never one bench twice at once."""
    pending, running, done = list(runs), [], []
    total = len(runs)
    while pending or running:
        busy = {run.bench for run in running}
        while len(running) < PARALLEL:
            ready = next((run for run in pending if run.bench not in busy), None)
            if ready is None:
                break
            pending.remove(ready)
            ready.start()
            running.append(ready)
            busy.add(ready.bench)
            print(f"[{len(done) + len(running)}/{total}] start {ready.bench} at {ready.corner}", flush=True)
        time.sleep(0.5)
        for run in [run for run in running if run.process.poll() is not None]:
            running.remove(run)
            run.finish()
            done.append(run)
            verdicts = ", ".join(
                f"{name} {status}" if run.corner in (named.get(name) or [run.corner]) else f"{name} not judged"
                for name, (status, _, _) in run.rows.items())
            state = "complete" if run.complete else "FAILED"
            print(f"      done {run.bench} at {run.corner} in {run.seconds:.0f} s: {state}"
                  + (f"; {verdicts}" if verdicts else ""), flush=True)
            for error in run.errors[:3]:
                print(f"      {error}", flush=True)
    return done


def cell(run, key, is_row, named=None):
    if not run.complete:
        return "FAILED"
    if is_row:
        if key not in run.rows:
            return "not printed"
        status, value, _ = run.rows[key]
        if named is not None and run.corner not in named:
            return f"not judged, {value}"
        return f"{status} {value}" if status == "met" else f"MISSED {value}"
    return run.figures.get(key, "not printed")


def table(benches, corners, done, named):
    """Build one table of every figure and row per bench and corner."""
    by_key = {(run.bench, run.corner): run for run in done}
    lines = [["bench", "figure or row"] + corners]
    for bench in benches:
        runs = [by_key[(bench, corner)] for corner in corners]
        figures, rows = [], {}
        for run in runs:
            figures += [name for name in run.figures if name not in figures]
            for name, (_, _, limit) in run.rows.items():
                rows.setdefault(name, limit)
        lines.append([bench, "run"] + [
            f"complete, {run.seconds:.0f} s" if run.complete else "FAILED" for run in runs])
        # signoff sim judges every row at any corner, so mark those that the specification sets elsewhere
        for name, limit in rows.items():
            only = named.get(name)
            label = f"row {name} ({limit}" + (f"; {', '.join(only)} only)" if only else ")")
            lines.append([bench, label] + [cell(run, name, True, only) for run in runs])
        for name in figures:
            lines.append([bench, name] + [cell(run, name, False) for run in runs])
    return lines


def write_tables(lines):
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    text = "\n".join("  ".join(item.ljust(width) for item, width in zip(line, widths)).rstrip()
                     for line in lines)
    print(text)
    (OUTPUT / "table.txt").write_text(text + "\n")
    markdown = ["| " + " | ".join(lines[0]) + " |", "|" + "---|" * len(lines[0])]
    markdown += ["| " + " | ".join(line) + " |" for line in lines[1:]]
    (OUTPUT / "table.md").write_text("\n".join(markdown) + "\n")
    with open(OUTPUT / "table.csv", "w", newline="") as handle:
        csv.writer(handle).writerows(lines)


def main():
    config, benches = sys.argv[1], sys.argv[2:]
    corners, name, rows = read_config(config)
    if not corners or not benches:
        sys.exit("usage: run_crossings.py CONFIG BENCH ... (CONFIG must hold its own corners)")
    OUTPUT.mkdir(parents=True, exist_ok=True)

    # Queue the longest bench first, so it runs back to back beside the short ones
    order = sorted(benches, key=lambda bench: bench != "row")
    runs = [Run(config, name, bench, corner) for bench in order for corner in corners]
    print(f"Running {len(benches)} benches at {', '.join(corners)}, {PARALLEL} at a time", flush=True)
    began = time.monotonic()
    done = schedule(runs, rows)
    minutes = (time.monotonic() - began) / 60

    # Print the table in the order asked for
    lines = table(benches, corners, done, rows)
    print()
    write_tables(lines)
    failed = [f"{run.bench} at {run.corner}" for run in done if not run.complete]
    missed = sum(1 for run in done for name, (status, _, _) in run.rows.items()
                 if status == "missed" and run.corner in (rows.get(name) or corners))
    print(f"\n{len(done)} runs in {minutes:.1f} min, {len(failed)} failed, {missed} rows missed; "
          f"tables in {OUTPUT}/table.txt, .md and .csv, runs in {OUTPUT}/runs")
    for run in done:
        if not run.complete:
            print(f"Could not complete {run.bench} at {run.corner} (kept in {run.keep}): {run.errors[0]}")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
