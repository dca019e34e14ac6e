import pytest

from segment_sizer.equations import compare
from segment_sizer.equations.compare import Comparison


def comparison(simulated, predicted=10.0, tolerance=0.1, group="partial_vcm", item="class 10", corner="tt"):
    return Comparison("energy", group, corner, item, predicted, simulated, tolerance)


@pytest.mark.parametrize("simulated, met", [(10.99, True), (11.01, False), (9.01, True), (8.99, False),
                                            (20.0, False), (5.0, False), (10.0, True)])
def test_just_past_the_tolerance_is_a_miss(simulated, met):
    assert comparison(simulated).met == met


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    found = [comparison(10.3, item="class 11"), comparison(9.2, item="class 10"),
             comparison(10.5, item="class 01")][::order]
    assert compare.worst(found).item == "class 10"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_weighs_by_tolerance(order):
    found = [comparison(13.0, tolerance=0.5, item="loose"), comparison(11.5, tolerance=0.1, item="tight")][::order]
    assert compare.worst(found).item == "tight"


@pytest.mark.parametrize("order", [1, -1])
def test_pending_row_names_the_worst_miss(order):
    found = [comparison(11.5, item="class 11"), comparison(8.2, item="class 10"), comparison(10.2, item="class 01"),
             comparison(12.0, group="monotonic", item="class 00", corner="ss_125_1v62")][::order]
    assert sorted(compare.pending_rows(found)) == sorted([
        "model:energy:partial_vcm:tt  class 10 predicted 10, ngspice 8.2 (-18.0 %, tolerance 10 %)",
        "model:energy:monotonic:ss_125_1v62  class 00 predicted 10, ngspice 12 (+20.0 %, tolerance 10 %)",
    ])


def test_listed_misses_pass_and_stale_rows_fail():
    found = [comparison(12.0), comparison(10.0, group="monotonic")]
    assert len(compare.problems(found)) == 1
    assert compare.problems(found, {"model:energy:partial_vcm:tt"}) == []
    stale = compare.problems(found, {"model:energy:partial_vcm:tt", "model:energy:monotonic:tt"})
    assert stale == ["model:energy:monotonic:tt is listed but every item met, so the row must go"]


def test_nothing_to_compare_fails():
    with pytest.raises(compare.CompareError, match="nothing"):
        compare.worst([])


@pytest.mark.parametrize("predicted, simulated, tolerance", [(0.0, 1.0, 0.1), (float("nan"), 1.0, 0.1),
                                                              (1.0, float("inf"), 0.1), (1.0, 1.0, 0.0)])
def test_unusable_comparisons_fail(predicted, simulated, tolerance):
    with pytest.raises(compare.CompareError):
        Comparison("gain", "preamp", "tt", "0.9 V", predicted, simulated, tolerance)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="missing"):
        compare.listed_keys(tmp_path / "pending")


def test_pending_list_keys(tmp_path):
    path = tmp_path / "pending"
    path.write_text("sar7:spec:rate  reason\n\nmodel:gain:preamp:tt  predicted 5, ngspice 7\n")
    assert compare.listed_keys(path) == {"sar7:spec:rate", "model:gain:preamp:tt"}
