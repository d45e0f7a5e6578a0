import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "tffpc_study"))

import history  # noqa: E402

VDD = 1.8
SETTLED = {"qr": 300e-12, "qf": 320e-12, "nr": 400e-12, "nf": 380e-12}


def grown(pct, edge="qf", end=VDD):
    found = dict(SETTLED)
    found[edge] = SETTLED[edge] * (1 + pct / 100)
    found["end"] = end
    return found


# short phases

@pytest.mark.parametrize("edge", history.EDGES)
def test_a_delay_just_past_the_degrade_limit_fails(edge):
    assert history.pulse_passes(grown(history.DEGRADE_PCT - 0.05, edge), SETTLED, 1, VDD)
    assert not history.pulse_passes(grown(history.DEGRADE_PCT + 0.05, edge), SETTLED, 1, VDD)


def test_a_faster_delay_passes():
    assert history.pulse_passes(grown(-30), SETTLED, 1, VDD)


@pytest.mark.parametrize("end, end_high", [(0.1, 1), (1.7, 0)])
def test_the_wrong_end_level_fails(end, end_high):
    assert not history.pulse_passes(grown(0, end=end), SETTLED, end_high, VDD)


@pytest.mark.parametrize("missing", ["end", "qr", "nf"])
def test_a_missing_measure_fails(missing):
    found = grown(0)
    del found[missing]
    assert not history.pulse_passes(found, SETTLED, 1, VDD)


# toggle

def levels(flip=None):
    found = {f"at{k}": VDD if k % 2 else 0.0 for k in range(1, history.TOGGLES)}
    found["end"] = 0.0
    if flip is not None:
        found[f"at{flip}"] = VDD - found[f"at{flip}"]
    return found


def test_a_clock_that_q_follows_passes():
    assert history.toggle_passes(levels(), VDD)


@pytest.mark.parametrize("flip", [1, history.TOGGLES // 2, history.TOGGLES - 1])
def test_one_missed_toggle_fails(flip):
    assert not history.toggle_passes(levels(flip), VDD)


def test_a_missing_sample_fails():
    found = levels()
    del found["at3"]
    assert not history.toggle_passes(found, VDD)


# search

def test_the_search_reports_the_passing_end():
    search = history.Search(0.2e-9, 1.0e-9)
    limit = 0.43e-9
    for _ in range(history.ROUNDS):
        value = search.middle()
        search.record(value, value >= limit)
    found = search.result("case")
    assert found >= limit
    assert found - limit <= (1.0e-9 - 0.2e-9) / 2 ** history.ROUNDS


def test_a_search_where_nothing_passed_fails():
    search = history.Search(0.2e-9, 1.0e-9)
    for _ in range(history.ROUNDS):
        search.record(search.middle(), False)
    with pytest.raises(history.HistoryError, match="nothing passed"):
        search.result("tt b4 low phase")


# inputs

def test_moves_are_signed_and_relative():
    moves = history.moves(grown(-10, "nr"), SETTLED)
    assert moves["nr"] == pytest.approx(-10)
    assert moves["qr"] == pytest.approx(0)


def test_the_output_parser_refuses_a_garbled_figure():
    assert history.parse("low_qr              =  4.47e-10 targ=  6.3e-09\n", "deck") == {"low_qr": 4.47e-10}
    with pytest.raises(history.HistoryError, match="garbled"):
        history.parse("low_qr = 4.4.7e-10\n", "deck")
    with pytest.raises(history.HistoryError, match="garbled"):
        history.parse("low_qr = nan\n", "deck")


def test_the_candidates_need_the_kit_bench():
    text = "xb1 clk_b1 q_b1 qn_b1 vp_b1 bench_ms wno=0.65\n+ wpo=1\n"
    with pytest.raises(history.HistoryError, match="dfbbp"):
        history.benches(text)
    found = history.benches(text + "xdfbbp clk_dfbbp q_dfbbp qn_dfbbp vp_dfbbp bench_dfbbp\n")
    assert found["b1"] == ("tffpc_ms", {"wno": "0.65", "wpo": "1"})


@pytest.mark.parametrize("line", ["xb1 clk_b1 q_b1 qn_b1 vp_b1 bench_other\n",
                                  "xb1 clk_b1 q_b1 qn_b1 vp_b1 bench_ms wno\n"])
def test_a_garbled_candidate_fails(line):
    with pytest.raises(history.HistoryError):
        history.benches(line + "xdfbbp clk_dfbbp q_dfbbp qn_dfbbp vp_dfbbp bench_dfbbp\n")


def test_the_study_candidates_parse():
    found = history.benches((ROOT / "benches" / "tffpc_study" / "candidates.sp").read_text())
    assert found["chosen"][0] == "udm_tffpc_1"
    assert history.widths(*found["b4"], (ROOT / "benches" / "tffpc_study" / "forms.sp").read_text()) > 20
