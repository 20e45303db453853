"""Parse time of trawlib against OpenSTA's read_liberty on two kit files, in one run.

Both times exclude process start: trawlib's is parse_file in this process, OpenSTA's is
read_liberty timed inside sta with Tcl's clock. Each figure is the median of the repeats.
"""

import argparse
import os
import platform
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from trawlib.liberty import parse_file  # noqa: E402
from trawlib.reporting import provenance, write_report  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FILES = [
    PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
    PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
]
TARGET = 1.5


def trawlib_seconds(path):
    started = time.perf_counter()
    parse_file(path)
    return time.perf_counter() - started


def opensta_seconds(path, folder):
    script = Path(folder) / "read.tcl"
    script.write_text(
        "set started [clock microseconds]\n"
        f"read_liberty {{{path}}}\n"
        'puts "seconds [expr {([clock microseconds] - $started) / 1e6}]"\n'
    )
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    lines = (run.stdout + run.stderr).split("\n")
    seconds = [line.split()[1] for line in lines if line.startswith("seconds ")]
    others = [line for line in lines if line.strip() and not line.startswith("seconds ")]
    if run.returncode != 0 or len(seconds) != 1 or others:
        raise SystemExit(f"OpenSTA did not read {path}: exit {run.returncode}\n" + "\n".join(others))
    return float(seconds[0])


def main():
    options = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    options.add_argument("--repeats", type=int, default=5)
    options.add_argument("--report", help="write the table to this Markdown file")
    args = options.parse_args()

    rows = []
    with tempfile.TemporaryDirectory() as folder:
        for path in FILES:
            if not path.is_file():
                raise SystemExit(f"{path}: no such kit file")
            ours, theirs = [], []
            # alternate the two readers so that a change of machine load hits both
            for _ in range(args.repeats):
                ours.append(trawlib_seconds(path))
                theirs.append(opensta_seconds(path, folder))
            ours_median, theirs_median = statistics.median(ours), statistics.median(theirs)
            ratio = ours_median / theirs_median
            rows.append((path, path.stat().st_size, ours_median, theirs_median, ratio, ours, theirs))
            print(f"{path.name}: trawlib {ours_median:.3f} s, OpenSTA {theirs_median:.3f} s, ratio {ratio:.2f}")

    if args.report:
        machine = f"{platform.processor() or platform.machine()}, {os.cpu_count()} cores, Python {platform.python_version()}"
        lines = [
            "# Parse time against OpenSTA",
            "",
            provenance(f"python bench/parse.py --repeats {args.repeats} --report {args.report}")
            + f" Machine: {machine}.",
            "",
            f"Median of {args.repeats} reads of each file, taken in turn. trawlib's time is `parse_file` inside "
            "one Python process; OpenSTA's is `read_liberty` inside `sta`, timed with Tcl's clock. "
            f"The target is a ratio of at most {TARGET} on the sky130 file.",
            "",
            "| File | Size (MB) | trawlib (s) | OpenSTA (s) | Ratio | trawlib range (s) | OpenSTA range (s) |",
            "|---|---:|---:|---:|---:|---|---|",
        ]
        for path, size, ours, theirs, ratio, our_runs, their_runs in rows:
            lines.append(
                f"| {path.name} | {size / 1e6:.1f} | {ours:.3f} | {theirs:.3f} | {ratio:.2f} "
                f"| {min(our_runs):.3f} to {max(our_runs):.3f} | {min(their_runs):.3f} to {max(their_runs):.3f} |"
            )
        sky130 = rows[0][4]
        lines += ["", f"The sky130 ratio is {sky130:.2f}, {'within' if sky130 <= TARGET else 'over'} the target."]
        write_report(args.report, "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
