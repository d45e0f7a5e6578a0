#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

from study import write_record

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
CORNERS = {"tt": ("tt", 1.8, 25), "ss": ("ss", 1.6, 100)}
RAMP = 80e-12 / 0.6
LOAD = "10f"
STEP = "4p"
# the characteriser's pulse-width rule: a delay may grow this much over the settled one
DEGRADE_PCT = 4.0
ROUNDS = 8
# a phase shorter than the ramp would fold the clock's PWL back on itself
LOW_RANGE = (0.15e-9, 1.6e-9)
HIGH_RANGE = (0.15e-9, 1.6e-9)
PERIOD_RANGE = (0.3e-9, 2.0e-9)
SETTLED = 2e-9
TOGGLES = 8
EDGES = ("qr", "qf", "nr", "nf")
# the cell that each bench subcircuit of candidates.sp holds
CELLS = {"bench_ms": "tffpc_ms", "bench_buffered": "tffpc_buffered", "bench_chosen": "udm_tffpc_1", "bench_previous": "tffpc_previous",
         "bench_dfbbp": "tffpc_dfbbp", "bench_nand": "tffpc_nand"}
KIT = "dfbbp"


class HistoryError(Exception):
    pass


def benches(text):
    """{bench: (cell, {param: value})} from the instance lines of a candidates file."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for line in joined.splitlines():
        words = line.split()
        if not words or not words[0].startswith("x"):
            continue
        if len(words) < 6 or words[5] not in CELLS:
            raise HistoryError(f"instance line not understood: {line}")
        name = words[0][1:]
        params = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            if not value:
                raise HistoryError(f"{name}: parameter not understood: {word}")
            params[key] = value
        if name in found:
            raise HistoryError(f"bench {name} is listed twice")
        found[name] = (CELLS[words[5]], params)
    if KIT not in found:
        raise HistoryError(f"no bench {KIT}, which the comparison needs")
    return found


def clock(edges, vdd):
    """A PWL clock of straight ramps through the 50 % crossings of edges [(time, rising)]."""
    points = [(0.0, 0.0)]
    for at, rising in edges:
        start, end = (0.0, vdd) if rising else (vdd, 0.0)
        points += [(at - RAMP / 2, start), (at + RAMP / 2, end)]
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def instance(name, cell, params, edges, vdd):
    settings = " ".join(f"{key}={value}" for key, value in params.items())
    return "\n".join([
        f"vclk_{name} clk_{name} 0 {clock(edges, vdd)}",
        f"vp_{name} vp_{name} 0 {vdd}",
        f"vclr_{name} clr_{name} 0 pwl(0 0 200p 0 {200e-12 + RAMP:.6g} {vdd})",
        f"x_{name} clk_{name} vp_{name} clr_{name} 0 0 vp_{name} vp_{name} q_{name} qn_{name} {cell} {settings}",
        f"cq_{name} q_{name} 0 {LOAD}",
        f"cqn_{name} qn_{name} 0 {LOAD}"])


def delays(name, first, second, vdd):
    """Measures of the four delays: Q rises and Q_N falls at first, Q falls and Q_N rises at second."""
    half = vdd / 2
    lines = []
    for edge, at, node, sense in (("qr", first, "q", "rise"), ("nf", first, "qn", "fall"),
                                  ("qf", second, "q", "fall"), ("nr", second, "qn", "rise")):
        lines.append(f"meas tran {name}_{edge} trig at={at:.6g} targ v({node}_{name}) val={half} {sense}=1 td={at:.6g}")
    return lines


def low_case(name, cell, params, width, vdd):
    """Q rises after a settled low phase, then falls and rises again after low phases of width."""
    rise1 = 1e-9
    rise2 = rise1 + SETTLED + width
    rise3 = rise2 + SETTLED + width
    edges = [(rise1, True), (rise1 + SETTLED, False), (rise2, True), (rise2 + SETTLED, False), (rise3, True)]
    end = rise3 + SETTLED
    lines = delays(name, rise3, rise2, vdd)
    lines.append(f"meas tran {name}_end find v(q_{name}) at={end:.6g}")
    return instance(name, cell, params, edges, vdd), lines, end, 1


def high_case(name, cell, params, width, vdd):
    """Q rises and falls on edges each followed by a high phase of width."""
    rise1 = 1e-9
    rise2 = rise1 + width + SETTLED
    edges = [(rise1, True), (rise1 + width, False), (rise2, True), (rise2 + width, False)]
    end = rise2 + width + SETTLED
    lines = delays(name, rise1, rise2, vdd)
    lines.append(f"meas tran {name}_end find v(q_{name}) at={end:.6g}")
    return instance(name, cell, params, edges, vdd), lines, end, 0


def toggle_case(name, cell, params, period, vdd):
    """TOGGLES rising edges at period, 50 % duty; Q is read before each rising edge and at the end."""
    first = 1e-9
    edges = []
    for k in range(TOGGLES):
        edges += [(first + k * period, True), (first + k * period + period / 2, False)]
    end = first + TOGGLES * period + SETTLED
    lines = [f"meas tran {name}_at{k} find v(q_{name}) at={first + k * period - RAMP:.6g}" for k in range(1, TOGGLES)]
    lines.append(f"meas tran {name}_end find v(q_{name}) at={end:.6g}")
    return instance(name, cell, params, edges, vdd), lines, end


def capacitance(name, vdd):
    """Charge from the clock source over each rising edge of a low case, both states of Q."""
    lines = []
    for k, at in ((1, 1e-9), (2, 1e-9 + 2 * SETTLED)):
        lines.append(f"meas tran {name}_charge{k} integ i(vclk_{name}) from={at - RAMP:.6g} to={at + RAMP + 0.2e-9:.6g}")
    return lines


def deck(corner, cases, title):
    process, vdd, temp = CORNERS[corner]
    body, measures, stop = [], [], 0.0
    for text, lines, end in cases:
        body.append(text)
        measures += lines
        stop = max(stop, end)
    return "\n".join([
        title,
        f".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {process}",
        ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        ".include udm_tffpc_1.spice",
        ".include forms.sp",
        f".temp {temp}",
        ".options noinit",
        *body,
        ".control",
        f"tran {STEP} {stop + 0.1e-9:.6g}",
        *measures,
        ".endc",
        ".end", ""])


def run(folder, name, text):
    """Figures {measure: value} of one deck, run on one thread in folder; a failed measure is left out."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    try:
        result = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except OSError as error:
        raise HistoryError(f"{name}: cannot run ngspice: {error.strerror}")
    if result.returncode != 0:
        raise HistoryError(f"{name}: ngspice exited {result.returncode}:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
    return parse(result.stdout, name)


def parse(output, what):
    figures = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(\w+)\s+=\s+(\S+)", line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise HistoryError(f"{what}: garbled figure: {line.strip()}")
            if not math.isfinite(value):
                raise HistoryError(f"{what}: garbled figure: {line.strip()}")
            figures[match.group(1).lower()] = value
    return figures


def moves(found, settled):
    """Each delay's move over the settled one in %, None for a delay that was not measured."""
    return {edge: None if found.get(edge) is None else (found[edge] / settled[edge] - 1) * 100 for edge in EDGES}


def pulse_passes(found, settled, end_high, vdd):
    """A short phase passes when Q ends where it should and no delay grows more than DEGRADE_PCT."""
    end = found.get("end")
    if end is None:
        return False
    if (end > vdd / 2) != bool(end_high):
        return False
    changes = moves(found, settled)
    return all(change is not None and change <= DEGRADE_PCT for change in changes.values())


def toggle_passes(found, vdd):
    """Q alternates before every rising edge after the first, and ends low after an even count."""
    levels = []
    for k in range(1, TOGGLES):
        value = found.get(f"at{k}")
        if value is None:
            return False
        levels.append(value > vdd / 2)
    end = found.get("end")
    if end is None:
        return False
    expected = [k % 2 == 1 for k in range(1, TOGGLES)]
    return levels == expected and (end > vdd / 2) == (TOGGLES % 2 == 1)


def split(figures, name):
    prefix = f"{name}_"
    return {key[len(prefix):]: value for key, value in figures.items() if key.startswith(prefix)}


class Search:
    """Bisection for the shortest passing value between lowest and highest, one trial per round."""

    def __init__(self, lowest, highest):
        self.lo, self.hi = lowest, highest
        self.found = False

    def middle(self):
        return (self.lo + self.hi) / 2

    def record(self, value, passed):
        if passed:
            self.hi = value
            self.found = True
        else:
            self.lo = value

    def result(self, what):
        if not self.found:
            raise HistoryError(f"{what}: nothing passed between {self.lo * 1e9:g} and {self.hi * 1e9:g} ns")
        return self.hi


def study_bench(corner, bench, cell, params, folder):
    vdd = CORNERS[corner][1]
    settled_text, settled_lines, settled_end, _ = low_case("settled", cell, params, SETTLED, vdd)
    figures = run(folder, f"{bench}_settled", deck(corner, [(settled_text, settled_lines + capacitance("settled", vdd), settled_end)],
                                                    f"{bench} settled at {corner}"))
    settled = split(figures, "settled")
    for edge in EDGES:
        if settled.get(edge) is None or settled[edge] <= 0:
            raise HistoryError(f"{corner} {bench}: settled delay {edge} was not measured")
    if settled.get("end") is None or settled["end"] < vdd / 2:
        raise HistoryError(f"{corner} {bench}: Q is not high at the end of the settled case")
    charges = [settled.get(f"charge{k}") for k in (1, 2)]
    if any(charge is None for charge in charges):
        raise HistoryError(f"{corner} {bench}: the clock charge was not measured")
    clk_ff = max(-charge for charge in charges) / vdd * 1e15

    # low and high phase: the passing end of each search is the shorter phase that still passes
    low = Search(*LOW_RANGE)
    high = Search(*HIGH_RANGE)
    period = Search(*PERIOD_RANGE)
    at_low = None
    for round_ in range(ROUNDS):
        widths = {"low": low.middle(), "high": high.middle(), "period": period.middle()}
        low_text, low_lines, low_end, low_high = low_case("low", cell, params, widths["low"], vdd)
        high_text, high_lines, high_end, high_high = high_case("high", cell, params, widths["high"], vdd)
        toggle_text, toggle_lines, toggle_end = toggle_case("period", cell, params, widths["period"], vdd)
        figures = run(folder, f"{bench}_round{round_}",
                      deck(corner, [(low_text, low_lines, low_end), (high_text, high_lines, high_end),
                                    (toggle_text, toggle_lines, toggle_end)], f"{bench} round {round_} at {corner}"))
        found_low = split(figures, "low")
        passed = pulse_passes(found_low, settled, low_high, vdd)
        if passed:
            at_low = found_low
        low.record(widths["low"], passed)
        high.record(widths["high"], pulse_passes(split(figures, "high"), settled, high_high, vdd))
        period.record(widths["period"], toggle_passes(split(figures, "period"), vdd))
    where = f"{corner} {bench}"
    return {"settled": {edge: settled[edge] for edge in EDGES}, "low_ns": low.result(f"{where} low phase") * 1e9,
            "high_ns": high.result(f"{where} high phase") * 1e9, "at_low": moves(at_low, settled),
            "toggle_ghz": 1e-9 / period.result(f"{where} toggle period"), "clk_ff": clk_ff}


def prepare(folder):
    for source in (os.path.join(HERE, "forms.sp"), os.path.join(ROOT, "cells", "tffpc", "udm_tffpc_1.spice")):
        with open(source) as handle:
            text = handle.read()
        with open(os.path.join(folder, os.path.basename(source)), "w") as handle:
            handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")


def widths(cell, params, forms_text):
    """Total device width in um of a bench's cell, from the subcircuit's defaults and the bench's parameters."""
    if cell == "tffpc_dfbbp":
        return None
    match = re.search(rf"^\.subckt {cell} .*?^\.ends", forms_text, re.M | re.S)
    if match is None:
        return None
    body = match.group(0).replace("\n+", " ")
    defaults = dict(re.findall(r"\b(w[np][a-z])=([0-9.]+)", body.splitlines()[0]))
    defaults.update(params)
    total = 0.0
    for line in body.splitlines()[1:]:
        found = re.search(r"\bw=(\S+)", line)
        if found and line.startswith("X"):
            text = found.group(1)
            total += float(defaults[text[1:-1]] if text.startswith("{") else text)
    return total


def table(results, corners):
    lines = ["settled delays in ps (Q rise/fall, Q_N rise/fall); low and high: the shortest CLK phase in ns at which"
             f" no delay grows more than {DEGRADE_PCT:g} %, and the worst move in % after that low phase; toggle: the"
             " highest 50 % duty clock in GHz that Q follows; clk: the greater charge over a rising CLK edge over"
             " the supply, in fF"]
    for bench in results[corners[0]]:
        parts = []
        for corner in corners:
            figure = results[corner][bench]
            settled = figure["settled"]
            worst = max(figure["at_low"].values())
            parts.append(f"{corner} {settled['qr'] * 1e12:5.0f}/{settled['qf'] * 1e12:5.0f} "
                         f"{settled['nr'] * 1e12:5.0f}/{settled['nf'] * 1e12:5.0f} low {figure['low_ns']:.3f} "
                         f"({worst:+.1f} %) high {figure['high_ns']:.3f} toggle {figure['toggle_ghz']:.2f} "
                         f"clk {figure['clk_ff']:.2f}")
        lines.append(f"{bench:>8}  " + "  ".join(parts))
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description="shortest clock phases, toggle limit and clock capacitance of the"
                                                 " udm_tffpc_1 study's benches")
    parser.add_argument("--candidates", default=os.path.join(HERE, "candidates.sp"))
    parser.add_argument("--only", nargs="*", help="benches to run, default all")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice processes at once, each on one thread")
    parser.add_argument("--record", help="also write the output to this file, after the command that made it")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.candidates) as handle:
            found = benches(handle.read())
        with open(os.path.join(HERE, "forms.sp")) as handle:
            forms_text = handle.read()
        names = arguments.only or list(found)
        for name in names:
            if name not in found:
                raise HistoryError(f"no bench {name} in {arguments.candidates}")
        results = {corner: {} for corner in CORNERS}
        with tempfile.TemporaryDirectory() as work:
            jobs = []
            with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
                for corner in CORNERS:
                    for name in names:
                        folder = os.path.join(work, f"{corner}_{name}")
                        os.makedirs(folder)
                        prepare(folder)
                        cell, params = found[name]
                        jobs.append((corner, name, pool.submit(study_bench, corner, name, cell, params, folder)))
                for corner, name, job in jobs:
                    results[corner][name] = job.result()
        lines = table(results, list(CORNERS))
        lines += ["", "total device width in um"]
        for name in names:
            total = widths(*found[name], forms_text)
            if total is not None:
                lines.append(f"{name:>8}  {total:.2f}")
    except (OSError, HistoryError) as error:
        print(f"history: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if arguments.record:
        write_record(arguments.record, "history.py", lines)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
