# ============================================================================
# test_search.py  Search logic reference model
# ============================================================================

import pytest

from godrate.search import RateSearch, ideal_scenario, search_clocks


def run_until_done(model, comparator, start=1, limit=10000):
    """Clock with start held high until done; returns edges with busy high."""
    busy_edges = 0
    for _ in range(limit):
        code, busy, done = model.clock(comparator(model), start=start)
        busy_edges += busy
        if done:
            return busy_edges
    raise AssertionError("search never finished")


def ideal(target):
    return lambda model: model.code < target


def scripted(decisions):
    """rate_hi set per step from a list of decisions."""
    def comparator(model):
        return decisions[len(model.decisions)] if model.busy else 0
    return comparator


def test_reset_loads_preset():
    model = RateSearch(preset=17)
    assert model.outputs == (17, 0, 0)
    run_until_done(model, ideal(40))
    model.preset = 9
    assert model.clock(rst_n=0) == (9, 0, 0)


def test_lockout_ignores_start_for_64_clocks():
    model = RateSearch(preset=5)
    for _ in range(64):
        assert model.clock(1, start=1, resume=1) == (5, 0, 0)
    assert model.clock(1, start=1) == (32, 1, 0)


def test_lockout_ignores_resume():
    model = RateSearch(preset=5)
    for _ in range(64):
        assert model.clock(1, resume=1)[1] == 0
    assert model.clock(1, resume=1) == (5, 1, 0)


@pytest.mark.parametrize("target", range(0, 65))
def test_full_search_converges_on_ideal_comparator(target):
    model = RateSearch()
    run_until_done(model, ideal(target))
    assert model.code == min(target, 63)


def test_full_search_holds_busy_for_2812_clocks():
    model = RateSearch()
    for _ in range(64):
        model.clock()
    assert run_until_done(model, ideal(23)) == 2812 == search_clocks()


@pytest.mark.parametrize("target", [1, 22, 23, 63])
def test_binary_part_alone(target):
    model = RateSearch(refinement_steps=0)
    run_until_done(model, ideal(target))
    assert model.code == target - 1


def test_rounded_mean_rounds_half_up():
    # binary part all low, so refinement starts at 0: up 20 times to 20,
    # then down 12 times to 8, sum 372, and (372 + 16) >> 5 is 12, not 11
    decisions = [0] * 6 + [1] * 20 + [0] * 12
    model = RateSearch()
    run_until_done(model, scripted(decisions))
    assert model.code == 12

    # sum 16 + 0 ... : up once to 1 and down 31 times clamps at 0, sum 1
    decisions = [0] * 6 + [1] + [0] * 31
    model = RateSearch()
    run_until_done(model, scripted(decisions))
    assert model.code == 0

    # codes 1, 2, 1, 2, ... sum 48, exactly half-way from 1 to 2
    decisions = [0] * 6 + [1, 1] + [0, 1] * 15
    model = RateSearch()
    run_until_done(model, scripted(decisions))
    assert sum([1, 2] + [1, 2] * 15) == 48
    assert model.code == 2


def first_decision(high_edges):
    """Bit 5's decision with rate_hi high on the given edges after E0."""
    model = RateSearch(refinement_steps=0)
    for _ in range(64):
        model.clock()
    edges = []

    def comparator(model):
        edge = len(edges)
        edges.append(edge)
        return 0 if model.decisions else int(edge in high_edges)

    run_until_done(model, comparator)
    return model.decisions[0]


def test_majority_needs_33_of_64_samples():
    # edge 0 begins; 1 to 9 wait; the register samples 10 to 73
    wait = set(range(1, 10))
    assert not first_decision(wait | set(range(10, 42)))
    assert first_decision(wait | set(range(10, 43)))


def test_window_is_edges_10_to_73():
    # 32 samples inside, then one edge at either end of the window
    inside = set(range(20, 52))
    assert first_decision(inside | {10})
    assert first_decision(inside | {73})
    assert not first_decision(inside | {9})
    assert not first_decision(inside | {74})


@pytest.mark.parametrize("preset, target, final", [(20, 30, 21), (20, 10, 19),
                                                   (63, 64, 63), (0, 0, 0)])
def test_resume_runs_one_refinement_step(preset, target, final):
    model = RateSearch(preset=preset)
    for _ in range(64):
        model.clock()
    busy_edges = 0
    code, busy, done = model.clock(model.code < target, resume=1)
    assert (code, busy, done) == (preset, 1, 0)
    while not done:
        code, busy, done = model.clock(model.code < target)
        busy_edges += 1
    assert busy_edges == 74
    assert (code, busy) == (final, 0)


def test_track_steps_follow_done():
    model = RateSearch()
    run_until_done(model, ideal(23))
    assert model.code == 23
    for expected in (22, 23, 22):
        code, busy, done = model.clock(model.code < 23, track=1)
        assert busy == 1
        while not done:
            code, busy, done = model.clock(model.code < 23, track=1)
        assert code == expected


def test_track_waits_for_done():
    model = RateSearch()
    for _ in range(100):
        assert model.clock(1, track=1)[1] == 0


def test_golden_vectors_end_on_tracking():
    rows = ideal_scenario(target=23, preset=40, track_steps=2)
    assert rows[0][1] == 0 and rows[0][7] == 40
    first_busy = next(row for row in rows if row[8])
    assert first_busy[0] == 2 + 65
    done_edges = [row for row in rows if row[9] and not rows[row[0] - 2][9]]
    # search, resume from 40 and two tracking steps down the ideal slope
    assert [row[7] for row in done_edges] == [23, 39, 38, 37]
    assert rows[-1][7:] == (37, 0, 1)
