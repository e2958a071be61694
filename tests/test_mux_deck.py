import re
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "bench" / "mux.sp"
REF_PERIOD = 25.0
PLL_PERIOD = 1.0
SYNC_TO_PLL = 47.0  # used_pll rose 47.6 to 47.9 ns after sel in the bench's runs
RELEASE = 2.4  # used_pll fell 2.1 to 2.4 ns after sel
RETURN_EDGES = 3  # the first return to bypass puts out the third rising reference edge after the release


def nanoseconds(text):
    return float(text.rstrip("n"))


def read_deck(text):
    joined = re.sub(r"\n\+", " ", text)
    sel = re.search(r"^vsel sel_src 0 pwl\((.*)\)", joined, re.M).group(1).split()
    run = re.search(r"^vrun ref_run 0 pwl\((.*)\)", joined, re.M).group(1).split()
    ref = re.search(r"^vref ref_src 0 pulse\((.*)\)", joined, re.M).group(1).split()
    stop = re.search(r"^\.tran \S+ (\S+)", joined, re.M).group(1)
    samples = [nanoseconds(value) for value in re.findall(r"find v\(used_pll\) at=(\S+)", joined)]
    last_bound = re.search(r"if first_ref_edge lt (\S+)", joined).group(1)
    return {
        "requests": [nanoseconds(value) for value in sel[2:-1:4]],
        "ref_stop": nanoseconds(run[2]),
        "ref_back": nanoseconds(run[6]),
        "ref_rise": nanoseconds(ref[2]) + float(ref[3].rstrip("p")) / 1e3 + nanoseconds(ref[5]),
        "stop": nanoseconds(stop),
        "samples": samples,
        "last_bound": nanoseconds(last_bound),
    }


@pytest.fixture
def deck():
    return read_deck(DECK.read_text())


def test_requests_alternate_and_sit_inside_the_run(deck):
    requests = deck["requests"]
    assert len(requests) == 4
    assert requests == sorted(requests)
    assert requests[-1] < deck["stop"]


def test_second_pll_request_lands_on_a_rising_reference_edge(deck):
    phase = (deck["requests"][2] - deck["ref_rise"]) % REF_PERIOD
    assert min(phase, REF_PERIOD - phase) < 0.1


def test_requests_keep_their_phase_to_both_clocks(deck):
    # The longer bench had its requests at these times.
    longer = [83.3, 171.7, 265.45, 353.4]
    for now, before in zip(deck["requests"], longer):
        shift = before - now
        assert shift % REF_PERIOD == pytest.approx(0, abs=1e-6) or \
            shift % REF_PERIOD == pytest.approx(REF_PERIOD, abs=1e-6)
        assert round(shift / PLL_PERIOD) == pytest.approx(shift / PLL_PERIOD, abs=1e-6)


def test_used_pll_samples_fall_between_settled_switches(deck):
    first, to_bypass, to_pll, to_bypass_again = deck["requests"]
    samples = deck["samples"]
    assert len(samples) == 5
    assert samples[0] < first
    assert first + SYNC_TO_PLL < samples[1] < to_bypass
    assert to_bypass < samples[2] < to_pll
    assert to_pll + SYNC_TO_PLL < samples[3] < to_bypass_again
    assert deck["ref_back"] < samples[4] < deck["stop"]


def rising_edges_after(deck, time, count):
    first = deck["ref_rise"] + REF_PERIOD * (1 + (time - deck["ref_rise"]) // REF_PERIOD)
    return [first + REF_PERIOD * index for index in range(count)]


def test_stopped_reference_outlasts_a_normal_return_to_bypass(deck):
    to_bypass_again = deck["requests"][3]
    running_return = rising_edges_after(deck, to_bypass_again + RELEASE, RETURN_EDGES)[-1]
    assert deck["ref_stop"] < to_bypass_again
    assert running_return < deck["ref_back"]
    assert running_return < deck["last_bound"] < deck["ref_back"] + REF_PERIOD


def test_edges_after_a_known_time():
    deck = {"ref_rise": 15.5}
    assert rising_edges_after(deck, 174.0, 3) == pytest.approx([190.5, 215.5, 240.5])
    assert rising_edges_after(deck, 190.6, 1) == pytest.approx([215.5])


def test_reader_fails_on_a_deck_without_the_select_source():
    text = re.sub(r"^vsel .*$", "", DECK.read_text(), flags=re.M)
    with pytest.raises(AttributeError):
        read_deck(text)
