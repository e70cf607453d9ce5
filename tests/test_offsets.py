import math

import pytest

from binnacle import bench, crossed, logs, measure


# WORST THRESHOLD OFFSET

def test_worst_keeps_the_sign_of_a_negative_offset():
    assert measure.worst_signed([1.5, -7.25, 3.0]) == -7.25


@pytest.mark.parametrize("values", [[2.0, -9.0, 9.5], [9.5, -9.0, 2.0]])
def test_worst_is_found_in_both_orders(values):
    assert measure.worst_signed(values) == 9.5


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [None, 2.0]])
def test_worst_of_a_missing_offset_fails(values):
    with pytest.raises((ValueError, TypeError)):
        measure.worst_signed(values)


def test_threshold_figures_from_a_bench_log():
    log = "\n".join(f"threshold_offset_{index}_mv = {value}" for index, value in enumerate([0.25, -3.75, 1.0, 0.5, 2.5, -0.25, 3.5]))
    assert bench.threshold_figures(logs.values(log)) == {"threshold_offset_worst_mv": -3.75}


def test_threshold_figures_need_all_seven():
    log = "\n".join(f"threshold_offset_{index}_mv = 1.0" for index in range(6))
    with pytest.raises(RuntimeError):
        bench.threshold_figures(logs.values(log))


# SPREAD OVER SEEDS

def test_mean_and_sigma_of_known_values():
    mean, sigma = measure.mean_and_sigma([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))


def test_spread_of_one_seed_fails():
    with pytest.raises(ValueError):
        measure.mean_and_sigma([1.0])


# CROSSED CORNER VERDICTS

LIMITS = {"phases.nonoverlap_ns": [{"name": "phase_nonoverlap", "figure": "phases.nonoverlap_ns", "min": 3}]}


def test_figure_above_its_minimum_passes():
    figures, misses = crossed.verdict("phases", "nonoverlap_ns = 3.2\n", 0, LIMITS)
    assert figures["nonoverlap_ns"] == 3.2 and misses == []


def test_figure_below_its_minimum_misses():
    _, misses = crossed.verdict("phases", "nonoverlap_ns = 2.978\n", 0, LIMITS)
    assert misses == ["phase_nonoverlap: nonoverlap_ns = 2.978, at least 3"]


@pytest.mark.parametrize("log, returncode", [("", 0), ("edge_ns = 0.5\n", 0), ("nonoverlap_ns = 4\n", 1),
                                             ("Error: measure t1 : out of interval\nnonoverlap_ns = 4\n", 0)])
def test_missing_figure_or_error_fails(log, returncode):
    _, misses = crossed.verdict("phases", log, returncode, LIMITS)
    assert misses


def test_comparator_without_offsets_fails():
    limits = {"comparator.threshold_offset_worst_mv": [{"name": "comparator_offset", "min": -20, "max": 20}]}
    _, misses = crossed.verdict("comparator", "threshold_errors = 0\n", 0, limits)
    assert misses
