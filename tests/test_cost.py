import pytest

from binnacle import cost

# Part of ngspice 45's `rusage all` after a transient
USAGE = """\
Total iterations = 60171
Transient iterations = 60169
Circuit Equations = 3372
Circuit original non-zeroes = 16004
Transient timepoints = 10584
Accepted timepoints = 10584
Rejected timepoints = 2149
Total analysis time (seconds) = 266.1
Transient analysis time = 265.9
Transient load time = 208.0
Transient sync time = 0
Transient factor time = 27.0
Transient solve time = 6.5
Transient trunc time = 3.2
"""


# RESOURCE COUNTS

def test_usage_reads_counts_and_times():
    found = cost.usage(USAGE)
    assert found["equations"] == 3372
    assert found["accepted"] == 10584
    assert found["rejected"] == 2149
    assert found["iterations"] == 60169
    assert found["load_s"] == pytest.approx(208.0)
    assert found["factor_s"] == pytest.approx(27.0)
    assert found["per_point"] == pytest.approx(60169 / 10584)


def test_usage_without_a_count_fails():
    with pytest.raises(ValueError, match="Transient load time"):
        cost.usage(USAGE.replace("Transient load time = 208.0\n", ""))


def test_garbled_usage_fails():
    with pytest.raises(ValueError, match="Rejected timepoints"):
        cost.usage(USAGE.replace("Rejected timepoints = 2149", "Rejected timepoints = **"))


def test_usage_of_no_transient_fails():
    with pytest.raises(ValueError, match="no transient time point"):
        cost.usage(USAGE.replace("Transient timepoints = 10584", "Transient timepoints = 0"))


# SHIFTED LEAD-IN

DECK = """\
Vrstn rstn 0 pwl(0 0 1.85u 0 1.8505u {vdd})
Vinp vinp_n vinp_s trrandom(2 100n 37n 77u 0)
.control
tran 5n 15.25u 0 20n
meas tran y64 find ydiff at=14.89u
meas tran idd_avg avg i(vdd) from=2u to=15u
.endc
"""


def test_shift_moves_release_and_measures_only():
    text = cost.shifted(DECK, 5)
    assert "pwl(0 0 0.85u 0 0.8505u {vdd})" in text
    assert "tran 5n 14.25u 0 20n" in text
    assert "at=13.89u" in text
    assert "from=1u to=14u" in text
    assert "trrandom(2 100n 37n 77u 0)" in text


def test_no_shift_leaves_the_deck():
    assert cost.shifted(DECK, 0) == DECK


def test_shift_past_time_zero_fails():
    with pytest.raises(ValueError, match="cannot move"):
        cost.shifted(DECK, 10)


def test_shift_without_a_reset_source_fails():
    with pytest.raises(ValueError, match="RST_N"):
        cost.shifted(DECK.replace("Vrstn", "Vreset"), 3)
