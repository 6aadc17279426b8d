"""Block benches at the range crossings."""
import argparse
import subprocess
import sys
import time
from pathlib import Path

from .waveform import FIGURE

CONFIG = "crossings/channel.toml"
CORNERS = ["ss_cold_bcs", "ff_low_hot_bcs", "ff_low_hot_wcs", "ss_low_hot_wcs"]

# The restorer bench reads its time constant only with an offset stepped in.
BENCHES = {
    "preamp_block": [],
    "shaper_pulse": [],
    "blr_block": ["--at", "offset=1e-6", "--at", "step=1"],
    "discriminator_trip": [],
    "startup": [],
    "preamp_balance": [],
}



def read_figures(folder):
    """Every value printed as `name = number` in the run logs under a folder, by name."""
    figures = {}
    for log in sorted(folder.glob("spec/*/*/*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                figures.setdefault(match[1], []).append(float(match[2]))
    return figures


def span(values):
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def run(bench, corner, root):
    """One signoff sim call; its figures, and the first line that signoff printed if it failed."""
    folder = root / f"{bench}-{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, *BENCHES[bench],
               "--out", str(folder), "-j", "3"]
    print(f"crossings: {' '.join(command)}", flush=True)
    began = time.monotonic()
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = []
    for line in process.stdout:
        lines.append(line.rstrip())
        print(f"  {line.rstrip()}"[:300], flush=True)
    process.wait()
    figures = read_figures(folder)
    failed = process.returncode != 0 or not figures
    verdict = "failed" if failed else f"{len(figures)} figures"
    print(f"crossings: {bench} at {corner}: {verdict} in {time.monotonic() - began:.0f} s", flush=True)
    return figures, (lines[0] if lines else f"exit {process.returncode}") if failed else None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the block benches at the range crossings")
    parser.add_argument("--bench", action="append", help="bench names, with commas (default: all)")
    parser.add_argument("--corner", action="append", help="crossing names, with commas (default: all)")
    parser.add_argument("--out", default="build/crossings", help="folder of the runs")
    args = parser.parse_args(argv)
    benches = [name for item in args.bench or [",".join(BENCHES)] for name in item.split(",")]
    corners = [name for item in args.corner or [",".join(CORNERS)] for name in item.split(",")]
    for name in benches:
        if name not in BENCHES:
            parser.error(f"unknown bench {name}; known: {', '.join(BENCHES)}")
    for name in corners:
        if name not in CORNERS:
            parser.error(f"unknown crossing {name}; known: {', '.join(CORNERS)}")

    # Record the commit, which is marked dirty when the work tree differs from it
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True).stdout.strip()
    print(f"crossings: commit {commit or 'unknown'}, {time.strftime('%Y-%m-%d %H:%M')}", flush=True)

    # Run every bench at every crossing
    results = {}
    for bench in benches:
        for corner in corners:
            results[bench, corner] = run(bench, corner, Path(args.out))

    # Print one table a bench
    for bench in benches:
        names = sorted({name for corner in corners for name in results[bench, corner][0]})
        print(f"\n{bench}\n| Figure | {' | '.join(corners)} |\n|---|{'---|' * len(corners)}")
        for corner in corners:
            if results[bench, corner][1]:
                print(f"| failed at {corner} | {results[bench, corner][1]} |")
        for name in names:
            cells = [span(results[bench, corner][0][name]) if name in results[bench, corner][0] else ""
                     for corner in corners]
            print(f"| {name} | {' | '.join(cells)} |")

    failures = [f"{bench} at {corner}" for (bench, corner), (_, error) in results.items() if error]
    print(f"\ncrossings: {len(results) - len(failures)} of {len(results)} runs gave their figures", flush=True)
    if failures:
        print(f"crossings: failed: {', '.join(failures)}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
