import pytest
from conftest import ROOT

from albsizer import FlowError
from albsizer.replay import bound_lsb, rank, read_offsets, replay, report, search, weights

CASES = ROOT / "tests" / "cases" / "replay"
LSB = 0.21
PAIRS = [(j, k) for k in range(6) for j in range(k)]


def grid(step_lsb, lsb=LSB):
    """Offsets from -63 to +63 LSB in steps of step_lsb."""
    count = round(63 / step_lsb)
    return [index * step_lsb * lsb for index in range(-count, count + 1)]


def position(rows, pair):
    return [(row.j, row.k) for row in rows].index(pair)


# search on a monotonic DAC

def test_unswapped_search_ends_within_one_lsb():
    worst = max(abs(search(offset, LSB, weights())[2]) for offset in grid(0.1))
    assert worst <= LSB * (1 + 1e-9)


@pytest.mark.parametrize("offset, code, sign, residual", [
    (0.0, 0, 0, 0.0),
    (1.25, 4, 0, 0.25),
    (-1.25, 4, 1, -0.25),
    (-2.6, 10, 1, -0.1),
    (20.0, 63, 0, 4.25),
])
def test_hand_worked_codes(offset, code, sign, residual):
    # An LSB of 0.25 mV keeps the step edges exact in binary, so 1.25 mV sits exactly on
    # code 5, which the search must drop because the product with v0 is then zero.
    found = search(offset, 0.25, weights())
    assert found[:2] == (code, sign)
    assert found[2] == pytest.approx(residual, abs=1e-12)


# swapped weights

def test_weights_with_a_swap():
    assert weights() == [1, 2, 4, 8, 16, 32]
    assert weights(swap=(3, 4)) == [1, 2, 4, 16, 8, 32]
    assert weights(swap=(4, 3)) == weights(swap=(3, 4))


@pytest.mark.parametrize("swap", [(2, 2), (0, 6), (-1, 3), (1.0, 2)])
def test_bad_swap_fails(swap):
    with pytest.raises(FlowError, match="swap"):
        weights(swap=swap)


def test_bound_values():
    assert bound_lsb(0, 1) == 2
    assert bound_lsb(3, 4) == bound_lsb(4, 3) == 9
    assert bound_lsb(0, 5) == 32


def test_every_swap_stays_within_its_bound_and_comes_close():
    offsets = grid(0.01)
    for j, k in PAIRS:
        residuals, _ = replay(offsets, LSB, (j, k))
        worst = max(abs(residual) for residual in residuals) / LSB
        assert bound_lsb(j, k) - 0.02 < worst <= bound_lsb(j, k) + 1e-9, (j, k)


@pytest.mark.parametrize("swap", [
    (0, 1),
    pytest.param((1, 2), marks=pytest.mark.xfail(strict=False, reason=(
        "weights 2 and 4 swapped can leave 3 LSB, 0.63 mV at an LSB of 0.21 mV; "
        "an offset of -21.9 LSB (-4.599 mV) ends at -2.9 LSB (-0.609 mV)"))),
])
def test_low_bit_swap_stays_below_limit(swap):
    residuals, failing = replay(grid(0.05), LSB, swap)
    assert max(abs(residual) for residual in residuals) <= bound_lsb(*swap) * LSB + 1e-9
    assert failing == []


def test_swap_of_8_and_16_ends_above_limit():
    # 4.2 mV is 20 LSB. TRIM5 (32) overshoots and TRIM4 (8) is kept at 12 LSB left, then
    # TRIM3 (16) overshoots, and TRIM2, TRIM1 and TRIM0 leave 5 LSB, 1.05 mV.
    code, sign, residual = search(4.2, LSB, weights(swap=(3, 4)))
    assert (code, sign) == (0b010111, 0)
    assert residual == pytest.approx(1.05)

    residuals, failing = replay([0.12, -4.2, 0.3], LSB, (3, 4))
    assert failing == [2]
    assert residuals[1] == pytest.approx(-1.05)


@pytest.mark.parametrize("limit, failing", [(0.5, []), (0.4999, [1])])
def test_residual_at_the_limit_passes_and_past_it_fails(limit, failing):
    # 1.0 mV at an LSB of 0.5 mV ends exactly at 0.5 mV, on code 1.
    assert replay([1.0], 0.5, None, limit) == ([0.5], failing)


@pytest.mark.parametrize("offsets, lsb", [([], LSB), ([1.0], 0.0), ([1.0], float("nan"))])
def test_replay_without_offsets_or_lsb_fails(offsets, lsb):
    with pytest.raises(FlowError):
        replay(offsets, lsb, (3, 4))


# ranking of the pairs

@pytest.mark.parametrize("case, ahead, behind, counts", [
    ("rank_34_more.csv", (3, 4), (2, 5), (2, 1)),
    ("rank_25_more.csv", (2, 5), (3, 4), (2, 1)),
])
def test_pair_failing_more_samples_ranks_ahead(case, ahead, behind, counts):
    rows = rank(read_offsets(CASES / case), LSB)
    assert (rows[position(rows, ahead)].count, rows[position(rows, behind)].count) == counts
    assert position(rows, ahead) < position(rows, behind)


@pytest.mark.parametrize("case, ahead, behind", [
    ("tie_34_worse.csv", (3, 4), (2, 5)),
    ("tie_25_worse.csv", (2, 5), (3, 4)),
])
def test_equal_counts_rank_by_worst_residual(case, ahead, behind):
    rows = rank(read_offsets(CASES / case), LSB)
    first, second = rows[position(rows, ahead)], rows[position(rows, behind)]
    assert first.count == second.count == 1
    assert first.worst_mv > second.worst_mv
    assert position(rows, ahead) < position(rows, behind)


def test_worst_residual_does_not_depend_on_sample_order():
    # Under the 8/16 swap, 20.5 LSB ends at 5.5 LSB and 23.5 LSB at 8.5 LSB.
    offsets = [20.5 * LSB, -23.5 * LSB]
    for order in (offsets, offsets[::-1]):
        row = rank(order, LSB)[position(rank(order, LSB), (3, 4))]
        assert row.count == 2
        assert row.worst_mv == pytest.approx(8.5 * LSB)


def test_equal_results_rank_by_lower_k_then_lower_j():
    assert [(row.j, row.k) for row in rank([0.0], LSB)] == PAIRS

    # 20.5 LSB ends at 5.5 LSB under exactly these five swaps.
    rows = rank([20.5 * LSB], LSB)
    assert [(row.j, row.k) for row in rows[:5]] == [(0, 4), (1, 4), (2, 4), (3, 4), (3, 5)]
    assert len({row.worst_mv for row in rows[:5]}) == 1
    assert rows[0].worst_mv == pytest.approx(5.5 * LSB)
    assert rows[5].count == 0


# offsets file

def test_read_forty_samples():
    offsets = read_offsets(CASES / "forty_samples.csv")
    assert len(offsets) == 40
    assert (offsets[0], offsets[-1]) == (-0.768, 3.663)


@pytest.mark.parametrize("case, message", [
    ("none.csv", "no such file"),
    ("empty.csv", ":1: empty file"),
    ("header_only.csv", ":2: no samples"),
    ("wrong_header.csv", ":1: the header must begin with sample,vos_untrimmed_mv"),
    ("short_line.csv", ":3: 1 fields"),
    ("not_a_number.csv", ":4: '0.7 mV' is not a number"),
    ("not_finite.csv", ":3: 'nan' is not a finite number"),
    ("sample_not_integer.csv", ":3: sample '2.0' is not an integer"),
    ("duplicate.csv", ":4: sample 2 again"),
    ("gap.csv", ":4: sample 4 follows 2"),
])
def test_bad_offsets_file_fails(case, message):
    with pytest.raises(FlowError, match=case) as error:
        read_offsets(CASES / case)
    assert message in str(error.value)


# report

def test_report_of_a_given_pair():
    text = report(read_offsets(CASES / "rank_34_more.csv"), LSB, (3, 4))
    assert "TRIM3 and TRIM4 carry weights 16 and 8 LSB" in text
    assert "This is the given pair." in text
    assert "leaves 2 of 6 samples above 0.5 mV" in text
    assert "at most 9 LSB (1.89 mV)" in text
    assert "| 2 | 4.33 | 1.18 |" in text
    assert "| 4 | -4.89 | -1.74 |" in text


def test_report_picks_the_first_ranked_pair():
    offsets = read_offsets(CASES / "forty_samples.csv")
    best = rank(offsets, LSB)[0]
    text = report(offsets, LSB)
    assert f"TRIM{best.j} and TRIM{best.k} carry" in text
    assert f"leaves {best.count} of 40 samples" in text


def test_report_without_a_failing_pair_fails():
    with pytest.raises(FlowError, match="would go unseen"):
        report([0.1, -0.3], LSB)
