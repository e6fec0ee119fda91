import pytest

from idle_aggressor import histograms, measure

# With a bound of 1 the edges are the shares themselves.
EDGES = histograms.edges(1.0)


def test_edges_scale_with_the_bound():
    assert histograms.edges(3.0)[1:3] == pytest.approx([0.0009, 0.003])
    assert histograms.edges(3.0)[-1] == 3.0


@pytest.mark.parametrize("bound", [0.0, -1.0, float("nan")])
def test_edges_need_a_positive_bound(bound):
    with pytest.raises(measure.MeasureError):
        histograms.edges(bound)


def test_counts_put_an_edge_into_the_bin_above():
    found = histograms.counts([0.0, 0.0003, 0.00029, 0.5, 0.29], EDGES)
    assert found[0] == 2 and found[1] == 1 and found[6] == 1 and found[7] == 1
    assert sum(found) == 5


def test_counts_at_and_just_under_the_bound():
    found = histograms.counts([1.0, 0.9999, 7.0], EDGES)
    assert found[-1] == 2
    assert found[-2] == 1


def test_counts_do_not_depend_on_order():
    values = [0.02, 0.0004, 2.0, 0.2]
    assert histograms.counts(values, EDGES) == histograms.counts(values[::-1], EDGES)


@pytest.mark.parametrize("values", [[], [float("nan")], [-0.1], [True], ["0.1"]])
def test_counts_refuse_missing_or_garbled_errors(values):
    with pytest.raises(measure.MeasureError):
        histograms.counts(values, EDGES)


def test_histogram_writes_a_png_of_the_rows_that_carry_the_figure(tmp_path):
    rows = [{"glitch_error_pct_vdd": 0.002}, {"glitch_error_pct_vdd": 4.0}, {"delay_error_ratio": 0.1}]
    drawn = histograms.histogram(rows, "glitch_error_pct_vdd", "reduced", 3.0, tmp_path / "set_glitch.png")
    assert sum(drawn["counts"]) == 2
    assert drawn["counts"][1] == 1 and drawn["counts"][-1] == 1
    assert (tmp_path / "set_glitch.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_labels_name_every_bin():
    names = histograms.labels(EDGES)
    assert len(names) == len(EDGES)
    assert names[0] == "0 to 0.0003" and names[-1] == "1 or more"
