from pathlib import Path

import pytest

from idle_aggressor import cli, proof, specification
from idle_aggressor.specification import SpecificationError

CASES = Path(__file__).parent / "cases"
MISSES = CASES / "misses"
PROOF = CASES / "nets_proof.toml"
LIMITS = {"glitch_error_pct_vdd": 3.0, "delay_error_ratio": 1.0, "pushout_error_ratio": 1.0}


# READING THE LIST

def test_a_listed_net_is_read():
    found = specification.read_misses(MISSES / "one_net", LIMITS)
    assert list(found) == ["m4_l400"]
    miss = found["m4_l400"]
    assert (miss.figure, miss.value, miss.bound, miss.run) == ("glitch_error_pct_vdd", 3.41, 3.0, "make proof at tt")
    assert miss.reason == "the far end sees the full form miss"


def test_a_value_just_over_the_bound_is_a_miss():
    assert specification.read_misses(MISSES / "just_over_the_bound", LIMITS)["m4_l400"].value == 3.001


def test_the_project_list_reads():
    limits = cli.bounds(cli.CONFIG)
    for miss in specification.read_misses(cli.PENDING, limits).values():
        assert miss.value > limits[miss.figure]


@pytest.mark.parametrize("case, message", [
    ("no_value", "a missed net reads"),
    ("no_net_name", "a missed net reads"),
    ("unknown_figure", "glitch_width is not one of the bounded figures"),
    ("wrong_bound", "the bound of glitch_error_pct_vdd is 3, not 2"),
    ("at_the_bound", "glitch_error_pct_vdd 3 does not miss its bound 3"),
    ("value_not_a_number", "must be numbers"),
    ("net_twice", "net m4_l400 is listed twice"),
])
def test_garbled_miss_row_raises(case, message):
    with pytest.raises(SpecificationError, match=message):
        specification.read_misses(MISSES / case, LIMITS)


# GATE

def glitch_rows(errors):
    return [{"net": net, "scenario": "glitch_high_fall", "kind": "glitch", "pin": "receiver", "glitch_error_pct_vdd": error}
            for net, error in errors.items()]


def listed(case):
    return specification.read_misses(MISSES / case, LIMITS)


def test_an_unlisted_miss_stays_gated():
    rows = glitch_rows({"m4_l160": 0.5, "m4_l400": 3.2})
    kept, left_out = proof.gate(rows, {}, LIMITS)
    assert kept == rows and left_out == []
    assert [(row["net"], figure) for row, figure in proof.misses(kept, LIMITS)] == [("m4_l400", "glitch_error_pct_vdd")]


def test_a_listed_net_is_left_out():
    rows = glitch_rows({"m4_l160": 0.5, "m4_l400": 3.2})
    kept, left_out = proof.gate(rows, listed("one_net"), LIMITS)
    assert [row["net"] for row in kept] == ["m4_l160"]
    assert left_out == ["m4_l400"]


def test_a_listed_net_that_meets_every_bound_raises():
    rows = glitch_rows({"m4_l160": 0.5, "m4_l400": 2.9})
    with pytest.raises(proof.GateError, match="net m4_l400 is listed .* but meets every bound"):
        proof.gate(rows, listed("one_net"), LIMITS)


def test_a_listed_net_whose_figure_was_not_run_is_left_out():
    # The delay bench computes no glitch figure, so it cannot judge the row.
    rows = [{"net": "m4_l400", "scenario": "delay_rise_quiet", "kind": "delay", "delay_error_ratio": 0.1},
            {"net": "m4_l160", "scenario": "delay_rise_quiet", "kind": "delay", "delay_error_ratio": 0.1}]
    kept, left_out = proof.gate(rows, listed("one_net"), LIMITS)
    assert [row["net"] for row in kept] == ["m4_l160"] and left_out == ["m4_l400"]


def test_a_run_whose_nets_are_all_listed_raises():
    rows = glitch_rows({"m4_l160": 5.0, "m4_l400": 5.0, "m4_l200_open": 5.0})
    with pytest.raises(proof.GateError, match="every net of this run .* is listed"):
        proof.gate(rows, listed("every_net"), LIMITS)


# BENCH

@pytest.fixture
def bench_rows(monkeypatch, made_up_table):
    # No ngspice run: the cell table is made up and the comparison rows are set by each test.
    rows = []
    monkeypatch.setattr(cli, "characterise", lambda net_list, chosen, workers: made_up_table)
    monkeypatch.setattr(proof, "simulate", lambda jobs, chosen, table, workers=None: proof.Simulation([], {}))
    monkeypatch.setattr(proof, "compare", lambda records, vdd: rows)
    return rows


def run_bench(case, capsys):
    status = cli.main(["bench", "glitch", "--nets", str(PROOF), "--pending", str(MISSES / case)])
    output = capsys.readouterr()
    return status, output.out, output.err


def test_bench_gates_an_unlisted_miss(bench_rows, capsys):
    bench_rows += glitch_rows({"m4_l160": 0.5, "m4_l400": 3.2, "m4_l200_open": 1.0})
    status, out, _ = run_bench("stranger", capsys)
    assert status == 0
    assert "glitch_error_pct_vdd = 3.2\n" in out


def test_bench_leaves_a_listed_net_out_and_names_it(bench_rows, capsys):
    bench_rows += glitch_rows({"m4_l160": 0.5, "m4_l400": 3.2, "m4_l200_open": 1.0})
    status, out, err = run_bench("one_net", capsys)
    assert status == 0
    assert "glitch_error_pct_vdd = 1\n" in out
    assert "m4_l400" not in out
    assert "left out: net m4_l400 is listed" in err


def test_bench_with_a_listed_net_that_passes_fails(bench_rows, capsys):
    bench_rows += glitch_rows({"m4_l160": 0.5, "m4_l400": 2.5, "m4_l200_open": 1.0})
    status, _, err = run_bench("one_net", capsys)
    assert status == 1
    assert "meets every bound" in err


def test_bench_with_every_net_listed_fails(bench_rows, capsys):
    bench_rows += glitch_rows({"m4_l160": 5.0, "m4_l400": 5.0, "m4_l200_open": 5.0})
    status, _, err = run_bench("every_net", capsys)
    assert status == 1
    assert "nothing is gated" in err


def test_bench_with_a_garbled_row_fails(bench_rows, capsys):
    bench_rows += glitch_rows({"m4_l160": 0.5})
    status, _, err = run_bench("wrong_bound", capsys)
    assert status == 1
    assert "the bound of glitch_error_pct_vdd is 3, not 2" in err


# PENDING CHECK

def test_pending_check_refuses_a_net_of_no_set(capsys):
    assert cli.main(["pending", "--check", "--file", str(MISSES / "stranger")]) == 1
    assert "lists net m4_l999 as a miss, and no net set holds it" in capsys.readouterr().err


def test_pending_check_accepts_a_listed_proof_net(capsys):
    assert cli.main(["pending", "--check", "--file", str(MISSES / "one_net")]) == 0


# SAMPLE

def test_bench_runs_only_the_named_nets(bench_rows, monkeypatch, capsys):
    asked = []
    monkeypatch.setattr(proof, "jobs_for", lambda net_list, kinds: asked.extend(net.name for net in net_list) or [])
    bench_rows += glitch_rows({"m4_l190_avq": 0.5})
    status = cli.main(["bench", "glitch", "--nets", str(PROOF), "--net", "m4_l190_avq", "--pending", str(MISSES / "stranger")])
    assert status == 0 and asked == ["m4_l190_avq"]


def test_bench_naming_a_net_of_no_set_fails(bench_rows, capsys):
    status = cli.main(["bench", "glitch", "--nets", str(PROOF), "--net", "m4_l999"])
    assert status == 1
    assert "no net set holds m4_l999" in capsys.readouterr().err
