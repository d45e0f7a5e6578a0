import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
STUDY = ROOT / "benches" / "tffpc_study"
sys.path.insert(0, str(STUDY))

import study  # noqa: E402

SIZES = ("clock 0.65 0.84 preclr 0.42 0.42 master 0.65 0.65 keeper 0.42 0.42 aoi 0.65 0.84 slave 0.65 0.65 "
         "oai 0.65 0.84 q 0.65 0.64 y 0.65 0.42 qn 0.42 1 inner 0.42 0.64")


def bench_lines(corner, bench, q, q_n, sized=True):
    """The lines that measure.sp prints for one bench."""
    lines = []
    for output, (rise, fall) in (("Q", q), ("Q_N", q_n)):
        lines.append(f"figure {corner} {bench} {output} rise {rise} ps fall {fall} ps imbalance "
                     f"{abs(rise - fall) / (rise + fall) * 200:.2f} % mean {(rise + fall) / 2:.2f} ps")
    lines.append(f"energy {corner} {bench} 129.6 fJ")
    lines.append(f"glitch {corner} {bench} 7.3 %")
    lines.append(f"levels {corner} {bench} Q 0 1 1 0 0 1 Q_N 1 0 0 1 1 0")
    if sized:
        lines.append(f"sizes {corner} {bench} {SIZES}")
    return lines


def log(corner, figures):
    """A corner's ngspice output for figures {bench: (Q (rise, fall), Q_N (rise, fall))}."""
    lines = ["ngspice noise that the study skips", f"benches {corner} {' '.join(figures)}"]
    for bench, (q, q_n) in figures.items():
        lines += bench_lines(corner, bench, q, q_n, sized=bench != study.KIT)
    return "\n".join(lines) + "\n"


KIT_FIGURES = ((380.0, 320.0), (330.0, 330.0))
BALANCED = ((250.0, 250.0), (300.0, 300.0))


def results(tt, ss):
    """Parsed figures of the kit bench and one candidate s1 with the given tt and ss figures."""
    return {corner: study.parse(log(corner, {study.KIT: KIT_FIGURES, "s1": figures}), corner)
            for corner, figures in (("tt", tt), ("ss", ss))}


# the judge

@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("entries, expected", [
    ([("tt", "Q", 100.0, 104.0), ("tt", "Q_N", 100.0, 103.0), ("ss", "Q", 100.0, 105.0), ("ss", "Q_N", 110.0, 100.0)],
     ("ss", "Q_N")),
    ([("tt", "Q", 112.0, 100.0), ("tt", "Q_N", 100.0, 103.0), ("ss", "Q", 100.0, 105.0), ("ss", "Q_N", 100.0, 108.0)],
     ("tt", "Q")),
])
def test_worst_takes_the_worse_output_and_corner(entries, expected, order):
    value, corner, output = study.worst(entries[::order])
    assert (corner, output) == expected
    assert value == pytest.approx(max(study.imbalance(r, f) for _, _, r, f in entries))


@pytest.mark.parametrize("tt, ss, expected", [
    (((250.0, 240.0), (300.0, 290.0)), ((250.0, 262.0), (300.0, 300.0)), ("ss", "Q")),
    (((250.0, 262.0), (300.0, 300.0)), ((250.0, 240.0), (300.0, 290.0)), ("tt", "Q")),
    (((250.0, 250.0), (300.0, 320.0)), ((250.0, 240.0), (300.0, 300.0)), ("tt", "Q_N")),
    (((250.0, 240.0), (300.0, 300.0)), ((250.0, 250.0), (300.0, 320.0)), ("ss", "Q_N")),
])
def test_judge_names_the_worse_output_and_corner(tt, ss, expected):
    verdict = study.judge(results(tt, ss))["s1"]
    assert verdict["worst"][1:] == expected


# 105.005 against 94.995 is 10.01 % of their mean, 104.995 against 95.005 is 9.99 %
@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("output", ["Q", "Q_N"])
@pytest.mark.parametrize("edges, balanced", [
    ((105.005, 94.995), False), ((94.995, 105.005), False),
    ((104.995, 95.005), True), ((95.005, 104.995), True),
])
def test_the_ten_percent_limit_on_each_side(corner, output, edges, balanced):
    figures = {c: {"Q": BALANCED[0], "Q_N": BALANCED[1]} for c in study.CORNERS}
    figures[corner][output] = edges
    verdict = study.judge(results(*((figures[c]["Q"], figures[c]["Q_N"]) for c in study.CORNERS)))["s1"]
    assert verdict["balanced"] is balanced
    assert verdict["worst"][1:] == (corner, output)


def test_the_delay_limit_is_the_kit_bench_slower_output():
    # the kit's slower output at tt is Q, mean 350 ps
    fast = study.judge(results(((350.0, 350.0), (340.0, 340.0)), BALANCED))["s1"]
    slow = study.judge(results(((350.0, 350.0), (350.2, 350.0)), BALANCED))["s1"]
    assert fast["fast"] and fast["delay"]["tt"] == pytest.approx(1.0)
    assert not slow["fast"]


def test_best_breaks_a_tie_by_the_lower_delay():
    verdicts = {
        "s1": {"worst": (3.74, "tt", "Q"), "delay": {"tt": 0.90, "ss": 0.88}, "fast": True},
        "s2": {"worst": (3.66, "ss", "Q"), "delay": {"tt": 0.86, "ss": 0.87}, "fast": True},
        "s3": {"worst": (2.00, "ss", "Q"), "delay": {"tt": 0.99, "ss": 1.01}, "fast": False},
        "equal": {"worst": (1.00, "tt", "Q"), "delay": {"tt": 0.80, "ss": 0.80}, "fast": True},
    }
    assert study.best(verdicts) == "s2"


# missing and garbled figures

def good_log():
    return log("tt", {study.KIT: KIT_FIGURES, "s1": BALANCED})


@pytest.mark.parametrize("change, message", [
    (("rise 250.0 ps", "rise ps"), "tt s1 Q rise is missing"),
    (("fall 300.0 ps", "fall 3OO.0 ps"), "tt s1 Q_N fall is garbled"),
    (("fall 300.0 ps", "fall nan ps"), "tt s1 Q_N fall is garbled"),
    (("rise 250.0 ps", "rise 0 ps"), "tt s1 Q rise is garbled"),
    (("129.6 fJ", "fJ"), "tt s1 energy is missing"),
    (("levels tt s1 Q 0 1 1 0", "levels tt s1 Q 0 1 0 0"), "tt s1: levels"),
    (("aoi 0.65 0.84", "aoi  0.84"), "tt s1 sizes is garbled"),
])
def test_a_missing_or_garbled_figure_fails(change, message):
    text = good_log()
    start = text.index("figure tt s1 ")
    assert change[0] in text[start:]
    text = text[:start] + text[start:].replace(change[0], change[1], 1)
    with pytest.raises(study.StudyError, match=re.escape(message)):
        study.parse(text, "tt")


def test_a_missing_figure_line_fails():
    text = "\n".join(line for line in good_log().splitlines() if not line.startswith("figure tt s1 Q_N"))
    with pytest.raises(study.StudyError, match="tt s1 Q_N: no figure line"):
        study.parse(text, "tt")


def test_a_garbled_ngspice_run_fails_the_study(tmp_path):
    # a stand-in ngspice prints good figures at ss and a failed measure at tt
    bad = good_log().replace("rise 250.0 ps", "rise ps", 1)
    (tmp_path / "tt.log").write_text(bad)
    (tmp_path / "ss.log").write_text(log("ss", {study.KIT: KIT_FIGURES, "s1": BALANCED}))
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text(f'#!/bin/sh\ncase "$2" in *tt*) cat {tmp_path}/tt.log ;; *) cat {tmp_path}/ss.log ;; esac\n')
    (fake / "ngspice").chmod(0o755)
    environment = dict(os.environ, PATH=f"{fake}:{os.environ['PATH']}")
    result = subprocess.run([sys.executable, str(STUDY / "study.py")], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "tt s1 Q rise is missing" in result.stderr
    assert "best centred" not in result.stdout


# the study's bench copy of the schematic

def devices(text, subckt):
    """{name: (nets, model, width)} of one subcircuit, continuation lines joined."""
    body = re.search(rf"^\.subckt {subckt} .*?^\.ends", text, re.M | re.S).group(0).replace("\n+", " ")
    found = {}
    for line in body.splitlines():
        if line.startswith("X"):
            words = line.split()
            width = re.search(r"\bw=(\S+)", line).group(1)
            found[words[0]] = (tuple(words[1:5]), words[5], width)
    return found


def test_the_parametric_copy_has_the_schematic_devices():
    schematic = devices((ROOT / "cells" / "tffpc" / "udm_tffpc_1.spice").read_text(), "udm_tffpc_1")
    copy = devices((STUDY / "forms.sp").read_text(), "tffpc_ms")
    assert {name: device[:2] for name, device in copy.items()} == {name: device[:2] for name, device in schematic.items()}
    assert all(re.fullmatch(r"\{w[np][a-z]\}", device[2]) for device in copy.values())


# one figure of the study against a tenth of its time step

CHECKED = "c1"  # the schematic's sizes
# the step changes this figure by under 0.1 ps; 0.2 % still fails a doubled delay or a rise taken for a fall
TOLERANCE = 0.002


def test_a_study_figure_holds_at_a_tenth_of_the_step(tmp_path):
    coarse = tmp_path / "coarse"
    coarse.mkdir()
    decks = study.prepare(coarse)
    figures = study.parse(study.run_deck(decks["tt"], "tt"), "tt")
    assert CHECKED in figures, f"candidates.sp has no bench {CHECKED}"
    rise = figures[CHECKED]["Q"][0]

    # the same bench alone, from the same lines of candidates.sp
    text = (STUDY / "candidates.sp").read_text()
    instance = re.search(rf"^x{CHECKED} .*\n(?:\+.*\n)*", text, re.M).group(0)
    one = tmp_path / "one.sp"
    one.write_text(instance + f".control\nset forms = ( )\nset sized = ( {CHECKED} )\n.endc\n")
    fine = tmp_path / "fine"
    fine.mkdir()
    decks = study.prepare(fine, str(one))
    deck = Path(decks["tt"]).read_text()
    assert deck.count("set tstep = 5p\n") == 1
    Path(decks["tt"]).write_text(deck.replace("set tstep = 5p\n", "set tstep = 0.5p\n"))
    output = study.run_deck(decks["tt"], "tt")
    line = [line.split() for line in output.splitlines() if line.startswith(f"figure tt {CHECKED} Q ")]
    assert len(line) == 1, output[-2000:]
    fine_rise = study.field(line[0], "rise", "ps", "fine rise")
    fine_fall = study.field(line[0], "fall", "ps", "fine fall")

    assert abs(rise - fine_rise) <= TOLERANCE * fine_rise, (rise, fine_rise)
    # the bound would catch a doubled or halved delay, and the other edge in place of this one
    assert abs(fine_fall - fine_rise) > 2 * TOLERANCE * fine_rise, (fine_rise, fine_fall)
    assert abs(2 * fine_rise - fine_rise) > TOLERANCE * fine_rise
