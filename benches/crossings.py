#!/usr/bin/env python3
"""Crossings run"""

import argparse
import concurrent.futures
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"

# Crossings, as corners of benches/crossings.toml
CORNERS = ["ss_hot", "ff_cold", "ff_hot_low_supply", "ss_trim", "ff_trim", "ss_low_passives",
           "ff_high_passives", "ss_cold_low_passives", "ff_hot_high_passives"]

# Each block's shortest bench at tt, with signoff sim's extra options
# Run the flash once without mismatch, as signoff takes no single sample.
BLOCKS = [
    ("scaler", "scaler", []),
    ("channels and flash timing", "lag", []),
    ("flash", "flash", ["--samples", "0"]),
    ("OTA", "ota_loop", []),
    ("whole stage", "stage_dc", []),
    ("decoder interface", "decoder_io", []),
]

print_lock = threading.Lock()


def say(text):
    """Print a progress line at once."""
    with print_lock:
        print(f"crossings: {text}", flush=True)


def run_one(corner, bench, options, out):
    """One bench at one crossing; return its figures, row lines and time."""
    folder = out / corner / bench
    folder.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder),
               "-j", "1"] + options
    started = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - started
    text = result.stdout + result.stderr
    (out / corner / f"{bench}.log").write_text(" ".join(command) + "\n" + text)

    # Take the bench's printed figures and signoff's row lines as they are.
    figures = ""
    rows = []
    for line in text.splitlines():
        if line.startswith(f"{bench} {corner}:") or line.startswith(f"{bench} {corner} "):
            figures = line.split(":", 1)[1].strip()
        elif line.startswith("row "):
            rows.append(line[4:].strip())
    return {"corner": corner, "bench": bench, "status": result.returncode, "figures": figures,
            "rows": rows, "seconds": seconds}


def commit():
    """The commit that was run, marked when the tree has changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return head + (" with local changes" if changed else "")


def write_table(results, out, revision, minutes):
    """Write every run's figures and rows as a Markdown table."""
    lines = [f"# Crossings of commit {revision}", "",
             f"{len(results)} runs in {minutes:.1f} minutes, on the schematics and the OTA's extracted layout.", "",
             "| Crossing | Bench | Time (s) | Figures | Rows |", "|---|---|---|---|---|"]
    for result in results:
        figures = result["figures"] or f"no figures (exit {result['status']})"
        rows = "<br>".join(result["rows"]) or "none"
        lines.append(f"| {result['corner']} | {result['bench']} | {result['seconds']:.0f} | "
                     f"{figures} | {rows} |")
    path = out / "crossings.md"
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at every crossing.")
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="only this crossing (may be repeated)")
    parser.add_argument("--bench", action="append", choices=[bench for _, bench, _ in BLOCKS],
                        help="only this bench (may be repeated)")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time (default 2)")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "crossings",
                        help="folder for logs and the table (default build/crossings)")
    arguments = parser.parse_args(argv)

    corners = arguments.corner or CORNERS
    blocks = [block for block in BLOCKS if not arguments.bench or block[1] in arguments.bench]
    jobs = [(corner, bench, options) for corner in corners for _, bench, options in blocks]
    revision = commit()
    arguments.out.mkdir(parents=True, exist_ok=True)
    say(f"{len(jobs)} runs of commit {revision}, {arguments.jobs} at a time, in {arguments.out}")

    # Run the benches
    started = time.monotonic()
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [pool.submit(run_one, corner, bench, options, arguments.out)
                   for corner, bench, options in jobs]
        for future in concurrent.futures.as_completed(futures):
            result = future.result()
            results.append(result)
            state = "no figures" if not result["figures"] else f"{len(result['rows'])} rows"
            say(f"[{len(results)}/{len(jobs)}] {result['bench']} at {result['corner']}: "
                f"{state}, {result['seconds']:.0f} s")
            for row in result["rows"]:
                say(f"    {row}")

    # Keep the planned order in the table
    order = {(corner, bench): index for index, (corner, bench, _) in enumerate(jobs)}
    results.sort(key=lambda result: order[(result["corner"], result["bench"])])
    path = write_table(results, arguments.out, revision, (time.monotonic() - started) / 60)
    say(f"table in {path}")

    missing = [f"{result['bench']} at {result['corner']}" for result in results if not result["figures"]]
    failed = [f"{result['bench']} at {result['corner']} (exit {result['status']})"
              for result in results if result["status"] != 0]
    if missing:
        say(f"error: no figures from {', '.join(missing)}")
    if failed:
        say(f"error: signoff sim failed on {', '.join(failed)}")
    return 1 if missing or failed else 0


if __name__ == "__main__":
    sys.exit(main())
