#!/usr/bin/env python3
"""Route the toggle block on udm_tffpc_1 and on sky130_fd_sc_hd__dfbbp_1 at 70 and 75 % utilisation
and print the routing figures of every run."""

import argparse
import concurrent.futures
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import netlist

CASE = Path(__file__).resolve().parent
UTILIZATIONS = [70, 75]
CORES = 2
PARALLEL = 2

# the block flow places at 0.45 for 35 %, ten points above its utilisation
DENSITY_MARGIN = 0.10

LIBRARY = [
    "lef/udm_inv_1.lef", "lef/udm_inv_4.lef", "lef/udm_nand2_1.lef", "lef/udm_tffpc_1.lef",
    "lib/udmon_tt.lib",
    "build/gds/udm_inv_1.gds", "build/gds/udm_inv_4.gds", "build/gds/udm_nand2_1.gds", "build/gds/udm_tffpc_1.gds",
    "block/pdn.tcl", "block/keep.tcl", "block/supplies.tcl", "block/check_grid.tcl",
]

CONGESTION = re.compile(r"\[ERROR (GRT-(?:0116|0118|0119|0232))\]")
LAYER = re.compile(r"^(\w+)\s+\d+\s+\d+\s+[\d.]+%\s+\d+\s*/\s*\d+\s*/\s*(\d+)\s*$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)")
DIE = re.compile(r"\[INFO IFP-0100\] Die BBox:\s+\(\s*([\d.]+)\s+([\d.]+)\s*\)\s+\(\s*([\d.]+)\s+([\d.]+)\s*\)")
AREA = re.compile(r"^Design area [\d.]+ um\^2 ([\d.]+)% utilization\.", re.MULTILINE)


class Run:
    def __init__(self, work, variant, utilization):
        self.variant = variant
        self.utilization = utilization
        self.folder = work / f"{variant}_{utilization}"
        self.logs = self.folder / "logs" / "sky130hd" / netlist.MODULE / "base"
        self.routed = self.folder / "results" / "sky130hd" / netlist.MODULE / "base" / "5_route.odb"
        self.returncode = None
        self.seconds = None

    def prepare(self, root, netlist_path, template):
        self.folder.mkdir(parents=True, exist_ok=True)
        for name in ["logs", "objects", "reports", "results"]:
            shutil.rmtree(self.folder / name, ignore_errors=True)
        density = self.utilization / 100 + DENSITY_MARGIN
        text = (template.replace("@ROOT@", str(root))
                .replace("@NETLIST@", str(netlist_path))
                .replace("@CASE@", str(CASE))
                .replace("@UTILIZATION@", str(self.utilization))
                .replace("@DENSITY@", f"{density:.2f}"))
        (self.folder / "config.mk").write_text(text)

    def route(self, flow_home):
        command = ["make", "--no-print-directory", "-f", str(flow_home / "Makefile"),
                   f"DESIGN_CONFIG={self.folder / 'config.mk'}", f"FLOW_HOME={flow_home}",
                   f"NUM_CORES={CORES}", "route"]
        start = time.monotonic()
        with open(self.folder / "flow.log", "w") as log:
            self.returncode = subprocess.run(command, cwd=self.folder, stdout=log, stderr=subprocess.STDOUT).returncode
        self.seconds = time.monotonic() - start
        return self

    def log(self, name):
        path = self.logs / name
        return path.read_text(errors="replace") if path.exists() else ""

    def die(self):
        found = DIE.search(self.log("2_1_floorplan.log"))
        if not found:
            return "-"
        x0, y0, x1, y1 = (float(value) for value in found.groups())
        return f"{x1 - x0:.1f} x {y1 - y0:.1f}"

    def placed(self):
        found = AREA.findall(self.log("3_5_place_dp.log"))
        return f"{found[-1]} %" if found else "-"

    def overflow(self):
        """Total overflow of the last congestion report and the layers that carry it."""
        text = self.log("5_1_grt.log")
        if "Final congestion report" not in text:
            return "-"
        layers = {}
        for line in text.split("Final congestion report")[-1].splitlines():
            found = LAYER.match(line.strip())
            if found:
                layers[found[1]] = int(found[2])
            if line.startswith("Total"):
                break
        total = layers.pop("Total", None)
        if total is None:
            return "?"
        spread = ", ".join(f"{layer} {count}" for layer, count in layers.items() if count)
        return f"{total} ({spread})" if spread else str(total)

    def violations(self):
        found = VIOLATIONS.findall(self.log("5_2_route.log"))
        return found[-1] if found else "-"

    def outcome(self):
        """'yes', the reason routing failed, or None for a run that stopped for another reason."""
        if self.returncode == 0 and self.routed.exists():
            return "yes"
        congestion = CONGESTION.search(self.log("5_1_grt.log"))
        if congestion:
            return f"no, {congestion[1]}"
        if "Design has unrouted nets" in self.log("5_2_route.log"):
            return "no, unrouted nets"
        return None


def check_root(root):
    missing = [name for name in LIBRARY if not (root / name).exists()]
    if missing:
        sys.exit(f"{root} lacks {', '.join(missing)}; build the cells' GDS there first")


def table(runs):
    header = ["cell", "utilisation", "placed", "die (um)", "GRT overflow", "DRT violations", "finished", "time"]
    rows = []
    for run in runs:
        minutes, seconds = divmod(round(run.seconds), 60)
        rows.append([netlist.FLOPS[run.variant], f"{run.utilization} %", run.placed(), run.die(),
                     run.overflow(), run.violations(), run.outcome() or "error", f"{minutes}:{seconds:02d}"])
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in [header] + rows]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", type=Path, help="project root that holds lef/, lib/, build/gds/ and block/")
    parser.add_argument("work", type=Path, help="folder for the netlists and one flow folder per run")
    parser.add_argument("--flow-home", type=Path, default=Path("/opt/orfs/flow"))
    args = parser.parse_args()
    root = args.root.resolve()
    work = args.work.resolve()
    check_root(root)
    work.mkdir(parents=True, exist_ok=True)

    template = (CASE / "config.mk.in").read_text()
    runs = []
    for variant in netlist.FLOPS:
        path = work / f"{netlist.MODULE}_{variant}.v"
        netlist.write(variant, path)
        for utilization in UTILIZATIONS:
            run = Run(work, variant, utilization)
            run.prepare(root, path, template)
            runs.append(run)

    # each run is given its own cores, so at most PARALLEL * CORES are busy
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        jobs = [pool.submit(run.route, args.flow_home) for run in runs]
        for job in concurrent.futures.as_completed(jobs):
            run = job.result()
            print(f"{run.folder.name}: make returned {run.returncode} after {run.seconds:.0f} s", flush=True)

    summary = table(runs)
    (work / "table.txt").write_text(summary)
    print()
    print(summary, end="")

    failed = [run for run in runs if run.outcome() is None]
    for run in failed:
        print(f"{run.folder.name} stopped before routing finished for a reason other than routing; "
              f"see {run.folder / 'flow.log'}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
