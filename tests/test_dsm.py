import random
from pathlib import Path

import pytest

from hagro import dsm, dsm_bench, flow_bench
from hagro.dsm_bench import BenchError
from hagro.flow_bench import FlowError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# MODULATOR

@pytest.mark.parametrize("word", [4, 5, 6, 7, 129, 514, 515, 771, 1013, 1014, 1015])
def test_mean_of_constant_word(word):
    codes = dsm.codes([word] * 256)
    assert abs(sum(codes) / 256 - word / 4) <= 1 / 256


def test_mean_of_known_word():
    assert sum(dsm.codes([5] * 256)) == 320  # 1.25 codes
    assert sum(dsm.codes([1014] * 256)) == 64896  # 253.5 codes


@pytest.mark.parametrize("word, limited", [(0, 4), (3, 4), (1016, 1015), (1023, 1015)])
def test_word_limited(word, limited):
    assert dsm.limit(word) == limited
    assert dsm.codes([word] * 256) == dsm.codes([limited] * 256)
    assert abs(sum(dsm.codes([word] * 256)) / 256 - limited / 4) <= 1 / 256


@pytest.mark.parametrize("word", [-1, 1024, 5.0, True, "512"])
def test_word_not_ten_bits(word):
    with pytest.raises(ValueError):
        dsm.limit(word)


def test_code_stays_in_range():
    generator = random.Random(7)
    sequences = [[generator.randrange(1024) for _ in range(4096)],
                 [0, 1023] * 512,
                 [1023] * 100 + [0] * 100 + [1023] * 100,
                 [generator.choice((0, 4, 5, 1014, 1015, 1023)) for _ in range(2048)]]
    for words in sequences:
        codes = dsm.codes(words)
        assert min(codes) >= 0 and max(codes) <= 255
        # From reset, 4 * sum(CODE) trails the sum of the limited words by the last two
        # errors' difference alone; a clamp that acted would break this.
        assert abs(4 * sum(codes) - sum(map(dsm.limit, words))) <= 3


def test_reset_state():
    assert dsm.codes([515, 515]) == dsm.codes([515, 515, 7])[:2]
    assert dsm.codes([]) == []


# RTL BENCH VECTORS

def test_vectors_hold_limited_means_and_model_codes():
    lines = dsm_bench.vector_lines(dsm_bench.sequences())
    assert lines[0] == "R"
    assert "M 4" in lines and "M 1015" in lines
    assert "M 0" not in lines and "M 1023" not in lines
    first = lines[1:lines.index("M 4")]
    words = [int(line.split()[1]) for line in first]
    assert [int(line.split()[2]) for line in first] == dsm.codes(words)


# RTL BENCH LOG

def test_log_results():
    results = dsm_bench.parse_log(case("dsm_vvp.log"))
    assert results["mismatches"] == 3 and results["reset_unknowns"] == 8
    lines = ["R"] * 13 + ["V 5 1"] * 4524 + ["M 5"] * 11
    assert dsm_bench.judge(results, lines) == (6, 8)


def test_log_must_cover_every_vector():
    results = dsm_bench.parse_log(case("dsm_vvp.log"))
    with pytest.raises(BenchError):
        dsm_bench.judge(results, ["R"] * 13 + ["V 5 1"] * 4525 + ["M 5"] * 11)


@pytest.mark.parametrize("name", ["dsm_vvp_garbled.log", "dsm_vvp_missing.log",
                                  "dsm_vvp_stray.log", "empty.txt"])
def test_log_garbled_or_incomplete(name):
    with pytest.raises(BenchError):
        dsm_bench.parse_log(case(name))


def test_log_result_twice():
    with pytest.raises(BenchError):
        dsm_bench.parse_log(case("dsm_vvp.log") + "mismatches = 0\n")


def test_failed_simulation(tmp_path):
    with pytest.raises(BenchError):
        dsm_bench.simulate(tmp_path, ["R", "X 1 2"], [dsm_bench.RTL])


# FLOW REPORTS

def test_slacks():
    assert flow_bench.parse_slacks(case("flow_slack.rpt")) == (22.6537, 0.4157)
    assert flow_bench.parse_slacks(case("flow_slack_reversed.rpt")) == (3.5, -0.0312)


@pytest.mark.parametrize("name", ["flow_slack_inf.rpt", "flow_slack_missing.rpt", "empty.txt",
                                  "dsm_vvp.log"])
def test_slacks_garbled_or_missing(name):
    with pytest.raises(FlowError):
        flow_bench.parse_slacks(case(name))


def test_route_violations():
    assert flow_bench.route_violations(case("flow_route_drc.rpt"), case("flow_route.log")) == 2
    assert flow_bench.route_violations("", case("flow_route.log").replace("= 2.", "= 0.")) == 0


def test_route_violations_disagree_or_missing():
    with pytest.raises(FlowError):
        flow_bench.route_violations("", case("flow_route.log"))
    with pytest.raises(FlowError):
        flow_bench.route_violations(case("flow_route_drc.rpt"), case("flow_route_no_count.log"))


def test_routing_counts():
    names = ("antenna_nets", "unrouted_nets")
    assert flow_bench.parse_counts(case("flow_routing.rpt"), names) == {
        "antenna_nets": 1, "unrouted_nets": 3}
    for text in (case("flow_routing_garbled.rpt"), "antenna_nets = 1\n", ""):
        with pytest.raises(FlowError):
            flow_bench.parse_counts(text, names)


def test_missing_report(tmp_path):
    with pytest.raises(FlowError):
        flow_bench.read_report(tmp_path / "6_final.rpt")
