#!/usr/bin/env python3
import argparse
import math
import os
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
CORNERS = ("tt", "ss")
OUTPUTS = ("Q", "Q_N")
LIMIT = 10.0
KIT = "dfbbp"
REFERENCES = ("nand", "equal", "previous", "b1", "b2", "b3", "b4", "b5", "b6", KIT)
GROUPS = ("clock", "preclr", "master", "keeper", "aoi", "slave", "oai", "q", "y", "qn", "inner")
LINES = ("benches", "figure", "energy", "glitch", "levels", "sizes")
# cleared, Q toggles on each rising CLK edge and holds through the falling ones
LEVELS = ["Q", "0", "1", "1", "0", "0", "1", "Q_N", "1", "0", "0", "1", "1", "0"]
# the deck rounds to 0.01 ps and 0.01 %, so its own imbalance and mean may lie this far from ours
PRINTED = 0.02


class StudyError(Exception):
    pass


def prepare(work, candidates=None):
    """Copy both corner decks and the files that they include by a relative path into work.

    candidates replaces candidates.sp. The included files must not include further files by a
    relative path. Returns the paths of the copied decks by corner.
    """
    copied = {}
    decks = {}
    for corner in CORNERS:
        lines = []
        with open(os.path.join(HERE, f"tffpc_{corner}.sp")) as handle:
            text = handle.read()
        for line in text.splitlines():
            words = line.split()
            if len(words) == 2 and words[0] == ".include" and not words[1].startswith(("$", "/")):
                if words[1] == "candidates.sp" and candidates:
                    source = os.path.abspath(candidates)
                else:
                    source = os.path.normpath(os.path.join(HERE, words[1]))
                name = "candidates.sp" if words[1] == "candidates.sp" else os.path.basename(source)
                if copied.setdefault(name, source) != source:
                    raise StudyError(f"two included files are both called {name}")
                if not os.path.exists(os.path.join(work, name)):
                    with open(source) as handle:
                        included = handle.read()
                    with open(os.path.join(work, name), "w") as handle:
                        handle.write(included)
                line = f".include {name}"
            lines.append(line)
        decks[corner] = os.path.join(work, f"tffpc_{corner}.sp")
        with open(decks[corner], "w") as handle:
            handle.write("\n".join(lines) + "\n")
    # ngspice reads .spiceinit from the folder it runs in; it would start two threads of its own
    with open(os.path.join(work, ".spiceinit"), "w") as init:
        init.write("set num_threads=1\n")
    return decks


def run_deck(deck, corner):
    """ngspice output of one deck, run on one thread in the deck's folder."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    try:
        result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=os.path.dirname(deck),
                                env=environment, capture_output=True, text=True)
    except OSError as error:
        raise StudyError(f"{corner}: cannot run ngspice: {error.strerror}")
    if result.returncode != 0:
        raise StudyError(f"{corner}: ngspice exited {result.returncode}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def number(text, what):
    """A finite float from text, or StudyError naming what."""
    try:
        value = float(text)
    except ValueError:
        raise StudyError(f"{what} is garbled: {text!r}")
    if not math.isfinite(value):
        raise StudyError(f"{what} is garbled: {text!r}")
    return value


def field(words, label, unit, what):
    """The number after label and before unit in a printed line."""
    if label not in words:
        raise StudyError(f"{what} is missing")
    at = words.index(label)
    if at + 1 >= len(words) or words[at + 1] == unit:
        raise StudyError(f"{what} is missing")
    value = number(words[at + 1], what)
    if at + 2 >= len(words) or words[at + 2] != unit:
        raise StudyError(f"{what} is garbled: {' '.join(words[at + 1:at + 3])!r}")
    return value


def single(words, unit, what):
    """The number of a line 'kind corner bench VALUE unit'."""
    if len(words) < 4 or words[3] == unit:
        raise StudyError(f"{what} is missing")
    value = number(words[3], what)
    if len(words) != 5 or words[4] != unit:
        raise StudyError(f"{what} is garbled: {' '.join(words[3:])!r}")
    return value


def sizes(words, what):
    """The widths of a sizes line as text, once every group has an n and a p width."""
    if len(words) != 3 * len(GROUPS) or [words[i] for i in range(0, len(words), 3)] != list(GROUPS):
        raise StudyError(f"{what} is garbled: {' '.join(words)!r}")
    for i in range(0, len(words), 3):
        for kind, text in (("n", words[i + 1]), ("p", words[i + 2])):
            if number(text, f"{what} {words[i]} {kind}") <= 0:
                raise StudyError(f"{what} {words[i]} {kind} is garbled: {text!r}")
    return " ".join(words)


def parse(log, corner):
    """Figures of every bench in one corner's ngspice output.

    Returns {bench: {"Q": (rise, fall), "Q_N": (rise, fall), "energy": fJ, "glitch": %, "sizes": text or None}}.
    """
    benches = None
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] not in LINES:
            continue
        if words[1] != corner:
            raise StudyError(f"a {corner} line names corner {words[1]}: {line}")
        if words[0] == "benches":
            benches = words[2:]
            continue
        if len(words) < 3:
            raise StudyError(f"{corner}: a {words[0]} line names no bench: {line}")
        key = (words[0], words[2]) + ((words[3],) if words[0] == "figure" and len(words) > 3 else ())
        if key in found:
            raise StudyError(f"{corner} {' '.join(key[1:])}: {words[0]} printed twice")
        found[key] = words
    if not benches:
        raise StudyError(f"{corner}: the deck printed no list of benches")
    if KIT not in benches:
        raise StudyError(f"{corner}: no bench {KIT}, which the delay limit needs")
    figures = {}
    for bench in benches:
        entry = {"sizes": None}
        for output in OUTPUTS:
            what = f"{corner} {bench} {output}"
            words = found.get(("figure", bench, output))
            if words is None:
                raise StudyError(f"{what}: no figure line")
            rise = field(words, "rise", "ps", f"{what} rise")
            fall = field(words, "fall", "ps", f"{what} fall")
            for value, edge in ((rise, "rise"), (fall, "fall")):
                if value <= 0:
                    raise StudyError(f"{what} {edge} is garbled: {value} ps")
            printed = field(words, "imbalance", "%", f"{what} imbalance")
            mean = field(words, "mean", "ps", f"{what} mean")
            if abs(printed - imbalance(rise, fall)) > PRINTED or abs(mean - (rise + fall) / 2) > PRINTED:
                raise StudyError(f"{what}: printed imbalance {printed} % or mean {mean} ps disagrees with "
                                 f"rise {rise} ps and fall {fall} ps")
            entry[output] = (rise, fall)
        for kind, unit in (("energy", "fJ"), ("glitch", "%")):
            words = found.get((kind, bench))
            if words is None:
                raise StudyError(f"{corner} {bench}: no {kind} line")
            entry[kind] = single(words, unit, f"{corner} {bench} {kind}")
        words = found.get(("levels", bench))
        if words is None:
            raise StudyError(f"{corner} {bench}: no levels line")
        if words[3:] != LEVELS:
            raise StudyError(f"{corner} {bench}: levels before the CLK edges are {' '.join(words[3:])}, "
                             f"not {' '.join(LEVELS)}")
        words = found.get(("sizes", bench))
        if words is not None:
            entry["sizes"] = sizes(words[3:], f"{corner} {bench} sizes")
        figures[bench] = entry
    return figures


def imbalance(rise, fall):
    """abs(rise - fall) / mean, in %."""
    return abs(rise - fall) / ((rise + fall) / 2) * 100


def signed(rise, fall):
    return (rise - fall) / ((rise + fall) / 2) * 100


def worst(entries):
    """The worst of (corner, output, rise, fall) entries: (imbalance %, corner, output)."""
    return max((imbalance(rise, fall), corner, output) for corner, output, rise, fall in entries)


def slowest_mean(entries, corner):
    """The greater mean delay of the outputs at one corner, in ps."""
    return max((rise + fall) / 2 for entry_corner, _, rise, fall in entries if entry_corner == corner)


def entries_of(results, bench):
    return [(corner, output, *results[corner][bench][output]) for corner in CORNERS for output in OUTPUTS]


def judge(results):
    """Verdict of every bench over both corners.

    results is {corner: {bench: {"Q": (rise, fall), "Q_N": (rise, fall), ...}}}. Returns {bench: {"worst":
    (imbalance, corner, output), "delay": {corner: slower mean over the kit's}, "balanced": bool, "fast": bool}}.
    """
    benches = list(results[CORNERS[0]])
    for corner in CORNERS:
        if sorted(results[corner]) != sorted(benches):
            raise StudyError(f"the corners hold different benches: {sorted(benches)} and {sorted(results[corner])}")
    kit = entries_of(results, KIT)
    verdicts = {}
    for bench in benches:
        entries = entries_of(results, bench)
        delay = {corner: slowest_mean(entries, corner) / slowest_mean(kit, corner) for corner in CORNERS}
        found = worst(entries)
        verdicts[bench] = {"worst": found, "delay": delay, "balanced": found[0] <= LIMIT,
                           "fast": all(ratio <= 1 for ratio in delay.values())}
    return verdicts


def best(verdicts):
    """The best-centred sizing candidate, or None when none is fast enough."""
    candidates = [bench for bench in verdicts if bench not in REFERENCES and verdicts[bench]["fast"]]
    if not candidates:
        return None
    return min(candidates, key=lambda bench: (round(verdicts[bench]["worst"][0], 1),
                                              max(verdicts[bench]["delay"].values()), bench))


def table(results, verdicts):
    lines = ["rise/fall in ps, imbalance signed (rise - fall) / mean, delay the slower output's mean over the"
             f" {KIT} bench's, energy per cycle of Q in fJ, glitch the largest move of an output while CLK"
             " falls and stays low in % of the supply at the worse corner"]
    for bench, verdict in verdicts.items():
        value, corner, output = verdict["worst"]
        parts = []
        for corner_name in CORNERS:
            for output_name in OUTPUTS:
                rise, fall = results[corner_name][bench][output_name]
                parts.append(f"{corner_name} {output_name:<3} {rise:6.1f}/{fall:6.1f} {signed(rise, fall):+5.1f}%")
        delay = " ".join(f"{c} {verdict['delay'][c]:.3f}" for c in CORNERS)
        energy = " ".join(f"{c} {results[c][bench]['energy']:5.1f}" for c in CORNERS)
        glitch = max(results[c][bench]["glitch"] for c in CORNERS)
        if bench in REFERENCES:
            mark = "reference"
        elif verdict["balanced"] and verdict["fast"]:
            mark = "meets"
        else:
            mark = "misses " + " and ".join(
                word for word, ok in (("imbalance", verdict["balanced"]), ("delay", verdict["fast"])) if not ok)
        lines.append(f"{bench:>7}  worst {value:5.1f}% {corner} {output:<3}  " + "  ".join(parts)
                     + f"  delay {delay}  energy {energy}  glitch {glitch:4.1f}%  {mark}")
    lines += ["", "sizes read back from the simulated devices, n and p width of each group in um"]
    lines += [f"{bench:>7}  {entry['sizes']}" for bench, entry in results[CORNERS[0]].items() if entry["sizes"]]
    chosen = best(verdicts)
    if chosen is None:
        lines += ["", f"best centred: none, no candidate is within the {KIT} bench's delay at both corners"]
    else:
        value, corner, output = verdicts[chosen]["worst"]
        state = "meets" if verdicts[chosen]["balanced"] else "misses"
        lines += ["", f"best centred: {chosen}, worst {value:.1f} % at {corner} {output}, {state} the {LIMIT:g} %"
                  " limit, delay " + " ".join(f"{c} {verdicts[chosen]['delay'][c]:.3f}" for c in CORNERS)]
    return lines


def study(candidates=None):
    """Figures of both corners, {corner: parse(...)}."""
    with tempfile.TemporaryDirectory() as work:
        decks = prepare(work, candidates)
        return {corner: parse(run_deck(decks[corner], corner), corner) for corner in CORNERS}


def write_record(path, script, lines):
    """The output of a study script, after the command that made it."""
    with open(path, "w") as handle:
        handle.write(f"written by benches/tffpc_study/{script}\n")
        handle.write("python3 " + " ".join(sys.argv) + "\n\n" + "\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description="run the udm_tffpc_1 schematic study at tt and ss and judge every bench")
    parser.add_argument("--candidates", help="run the decks on this file instead of candidates.sp")
    parser.add_argument("--record", help="also write the output to this file, after the command that made it")
    arguments = parser.parse_args(argv)
    try:
        results = study(arguments.candidates)
        lines = table(results, judge(results))
    except (OSError, StudyError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if arguments.record:
        write_record(arguments.record, "study.py", lines)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
