import math

import numpy as np
import pytest

from pilar.sizing.comparator import Candidate
from pilar.sizing.search import Search, descent
from pilar.sizing.worst import Point, SizingError
from pilar.spec import Role

HOT = Point("mos_ff", 125.0, 1.2)
WARM = Point("mos_tt", 125.0, 1.2)
COLD = Point("mos_ff", -40.0, 1.2)
POINTS = [COLD, WARM, HOT]
LATCH_MV = 10.0
LIMIT = 1.5


def candidate(fingers, length, area, pair_part, tail=4, latch_mv=LATCH_MV):
    """pair_part is the pair's share of the offset in mV at every point: sqrt(2 / 4) of one instance."""
    parts = np.broadcast_to(np.asarray(pair_part, dtype=float), (len(POINTS),))
    chosen = {"input": fingers, "input_length": length, "latch_n": 2, "latch_n_length": 0.26, "latch_p": 2,
              "latch_p_length": 0.26, "reset": 1, "tail": tail}
    return Candidate(chosen, area, parts * math.sqrt(2), 4,
                     {"latch_n": np.full(len(POINTS), latch_mv), "latch_p": np.zeros(len(POINTS))})


class Gains:
    """Latch gains of a stub comparator, ten per um2 of gate area, lower when hot."""

    def __init__(self, per_area=10.0, cold_factor=1.5):
        self.per_area = per_area
        self.cold_factor = cold_factor
        self.calls = []

    def __call__(self, design, points):
        self.calls.append((design.chosen["input"], design.chosen["input_length"], tuple(points)))
        return {point: {"latch_n": self.gain(design, point), "latch_p": 1.0} for point in points}

    def gain(self, design, point):
        return self.per_area * design.area_um2 * (self.cold_factor if point.temperature < 125 else 1.0)


def offset(pair_part, gain):
    return math.hypot(pair_part, math.sqrt(2) * LATCH_MV / gain)


# The failing case in small: the smallest design's gains, taken for every design, pass only the
# largest one, which meets with its own gains too. With its own gains the second one meets.
SMALLEST = candidate(4, 0.7, 1.0, 1.0)
SECOND = candidate(4, 1.0, 2.0, 0.9)
THIRD = candidate(6, 1.0, 3.0, 0.6)
LARGEST = candidate(8, 1.0, 4.0, 0.3)
FAILING_CASE = [SMALLEST, SECOND, THIRD, LARGEST]


def test_stub_reproduces_the_failing_case_by_hand():
    gain_of_smallest = 10.0
    assert offset(1.0, gain_of_smallest) > LIMIT                          # smallest fails on itself
    assert offset(0.9, gain_of_smallest) > LIMIT and offset(0.6, gain_of_smallest) > LIMIT
    assert offset(0.3, gain_of_smallest) <= LIMIT                         # so the largest was taken
    assert offset(0.9, 20.0) <= LIMIT                                     # the second meets on its own


def test_search_ends_at_the_least_design_that_meets_with_its_own_gains():
    search = Search(POINTS, LIMIT, Gains())
    chosen, met, log = search.run(FAILING_CASE)
    assert met and chosen is SECOND
    assert [entry["outcome"] for entry in log] == ["fails with its own gains", "meets with its own gains"]
    assert log[1]["offset_sigma_mv"] == pytest.approx(offset(0.9, 20.0))


@pytest.mark.parametrize("order", [FAILING_CASE, FAILING_CASE[::-1], [THIRD, SMALLEST, LARGEST, SECOND]])
def test_candidate_order_does_not_change_the_result(order):
    chosen, met, log = Search(POINTS, LIMIT, Gains()).run(order)
    assert chosen is SECOND and met
    assert [entry["sizes"]["input_length"] for entry in log] == [0.7, 1.0]


def test_design_just_past_the_limit_fails_and_just_inside_meets():
    gain = 10.0 * 1.0
    latch = math.sqrt(2) * LATCH_MV / gain
    past = candidate(4, 0.7, 1.0, math.sqrt((LIMIT * 1.0001) ** 2 - latch ** 2))
    inside = candidate(4, 1.0, 1.0, math.sqrt((LIMIT * 0.9999) ** 2 - latch ** 2))
    assert Search(POINTS, LIMIT, Gains()).evaluate(past)[0] is False
    assert Search(POINTS, LIMIT, Gains()).evaluate(inside)[0] is True


def test_pair_alone_past_the_limit_fails_without_a_gain_run():
    gains = Gains()
    met, value, _, outcome = Search(POINTS, LIMIT, gains).evaluate(candidate(4, 0.5, 1.0, 1.6))
    assert not met and outcome == "fails with the pair alone" and value == pytest.approx(1.6)
    assert gains.calls == []


@pytest.mark.parametrize("warm, hot, worst", [(1.4, 1.2, WARM), (1.2, 1.4, HOT)])
def test_failure_names_the_larger_of_two_failing_points_in_either_order(warm, hot, worst):
    # both hot points fail in one batch
    design = candidate(4, 0.7, 1.0, [0.5, warm, hot])
    met, value, point, _ = Search(POINTS, LIMIT, Gains(), workers=2).evaluate(design)
    assert not met and point == worst
    assert value == pytest.approx(offset(1.4, 10.0))


def test_colder_points_take_the_hot_gain_as_a_bound_and_are_not_run():
    gains = Gains()
    search = Search(POINTS, LIMIT, gains)
    met, value, point, _ = search.evaluate(candidate(4, 1.0, 2.0, [0.5, 0.9, 0.9]))
    assert met and point in (WARM, HOT)
    assert {point for *_, points in gains.calls for point in points} == {WARM, HOT}
    by_point = search.gains(candidate(4, 1.0, 2.0, 0.9))
    assert by_point[COLD] == {"latch_n": 20.0, "latch_p": 1.0, "measured": False}
    assert by_point[HOT]["measured"] is True


def test_colder_point_whose_bound_could_be_the_worst_is_run():
    # with the hot gain the cold point would fail; its own, larger gain keeps it within the limit
    gains = Gains()
    search = Search(POINTS, LIMIT, gains)
    met, value, point, _ = search.evaluate(candidate(4, 1.0, 2.0, [1.35, 0.5, 0.5]))
    assert offset(1.35, 20.0) > LIMIT >= offset(1.35, 30.0)
    assert met and point == COLD and value == pytest.approx(offset(1.35, 30.0))
    assert COLD in {point for *_, points in gains.calls for point in points}


def test_colder_point_that_fails_on_its_own_gain_fails_the_design():
    gains = Gains(cold_factor=1.0)
    met, value, point, outcome = Search(POINTS, LIMIT, gains).evaluate(candidate(4, 1.0, 2.0, [1.35, 0.5, 0.5]))
    assert not met and point == COLD and outcome == "fails with its own gains"


MID = Point("mos_ff", 27.0, 1.2)
SPREAD = [COLD, MID, HOT]


def test_chosen_design_is_measured_at_the_bottom_temperature_too():
    gains = Gains()
    search = Search(SPREAD, LIMIT, gains)
    chosen, met, log = search.run(FAILING_CASE)
    assert met and chosen is SECOND
    by_point = search.gains(chosen)
    assert by_point[COLD] == {"latch_n": 30.0, "latch_p": 1.0, "measured": True}
    assert by_point[MID] == {"latch_n": 20.0, "latch_p": 1.0, "measured": False}
    assert log[-1]["measured_points"] == 2


@pytest.mark.parametrize("factor", [0.99, 1.0], ids=["just below", "equal"])
def test_bottom_gain_below_the_top_gain_measures_every_point(factor):
    gains = Gains(cold_factor=factor)
    search = Search(SPREAD, LIMIT, gains)
    chosen, _, _ = search.run([SECOND])
    measured = {point for point, values in search.gains(chosen).items() if values["measured"]}
    assert measured == ({COLD, MID, HOT} if factor < 1 else {COLD, HOT})


def test_fallback_that_failed_on_its_pair_alone_still_checks_the_bound():
    # no gain run before the fallback, so its top gains are measured with the bottom ones
    gains = Gains(cold_factor=0.99)
    designs = [candidate(4, 1.0, 2.0, [0.5, 0.5, 1.6]), candidate(6, 1.0, 3.0, [0.5, 0.5, 1.7])]
    search = Search(SPREAD, LIMIT, gains)
    chosen, met, log = search.run(designs)
    assert not met and chosen is designs[0]
    assert all(values["measured"] for values in search.gains(chosen).values())


def test_colder_point_below_its_bound_fails_the_design_when_it_is_measured_last():
    # a gain that falls towards the cold breaks the bound; the measurement at the bottom catches it
    gains = Gains(cold_factor=0.5)
    assert offset(0.9, 20.0) <= LIMIT < offset(0.9, 10.0)
    chosen, met, log = Search(POINTS, LIMIT, gains).run(FAILING_CASE)
    assert met and chosen is THIRD
    assert [entry["outcome"] for entry in log] == ["fails with its own gains"] * 2 + ["meets with its own gains"]
    assert (log[1]["corner"], log[1]["temperature"]) == (COLD.corner, COLD.temperature)
    assert log[1]["offset_sigma_mv"] == pytest.approx(offset(0.9, 10.0))


def test_gains_are_measured_once_a_design_and_point():
    gains = Gains()
    search = Search(POINTS, LIMIT, gains)
    search.run(FAILING_CASE)
    measured = [(fingers, length, point) for fingers, length, points in gains.calls for point in points]
    assert len(measured) == len(set(measured)) == search.runs


def test_nothing_meets_keeps_the_design_of_least_offset_without_the_latch():
    chosen, met, log = Search(POINTS, LIMIT, Gains(per_area=0.1)).run(FAILING_CASE)
    assert not met and chosen is LARGEST
    assert log[-1]["outcome"].startswith("kept as the closest")


def test_failing_gain_run_stops_the_search():
    def broken(design, points):
        raise SizingError("latch gain run: the n copy does not flip within the span")

    with pytest.raises(SizingError, match="does not flip"):
        Search(POINTS, LIMIT, broken).run(FAILING_CASE)


@pytest.mark.parametrize("bad", [float("nan"), 0.0, -3.0, float("inf"), None, "12"])
def test_gain_that_is_not_a_positive_number_stops_the_search(bad):
    def garbled(design, points):
        return {point: {"latch_n": bad, "latch_p": 1.0} for point in points}

    with pytest.raises(SizingError, match="latch_n gain .* is not a positive number"):
        Search(POINTS, LIMIT, garbled).run(FAILING_CASE)


def test_gain_run_that_leaves_out_a_point_stops_the_search():
    def partial(design, points):
        return {point: {"latch_n": 10.0, "latch_p": 1.0} for point in points[1:]}

    with pytest.raises(SizingError, match="no gains"):
        Search(POINTS, LIMIT, partial).run(FAILING_CASE)


def test_no_candidate_is_a_clear_error():
    with pytest.raises(SizingError, match="no comparator"):
        Search(POINTS, LIMIT, Gains()).run([])


# DESCENT CHECK
ROLE = Role("choose", (2.0,), (0.5, 0.7, 1.0, 1.4), 4, 32, 4, 2)


def test_descent_names_each_smaller_neighbour_with_its_outcome_or_reason():
    search = Search(POINTS, LIMIT, Gains())
    chosen, _, _ = search.run(FAILING_CASE)
    steps = descent(search, chosen, FAILING_CASE, [], ROLE)
    assert [step["step"] for step in steps] == ["one finger step fewer", "one length step shorter"]
    assert steps[0]["tried"] is False and "least finger count, 4" in steps[0]["reason"]
    assert steps[1]["tried"] is True and steps[1]["met"] is False
    assert (steps[1]["input"], steps[1]["input_length"]) == (4, 0.7)


def test_descent_gives_the_reason_of_a_neighbour_that_fails_without_a_gain_run():
    search = Search(POINTS, LIMIT, Gains())
    chosen, _, _ = search.run([THIRD])
    rejected = [({"input": 4, "input_length": 1.0, "latch_n": 2, "latch_n_length": 0.26, "latch_p": 2,
                  "latch_p_length": 0.26}, "decision time 16 ns over 15 ns at a common-mode step of -0.25 V")]
    steps = descent(search, chosen, [THIRD], rejected, ROLE)
    assert steps[0]["tried"] is False and steps[0]["reason"].startswith("fails without a gain run: decision time")
    assert steps[1]["tried"] is False and steps[1]["reason"] == "not among the options"


def test_descent_does_not_run_a_neighbour_whose_tail_makes_it_larger():
    larger = candidate(4, 1.0, 5.0, 0.2, tail=8)
    search = Search(POINTS, LIMIT, Gains())
    chosen, _, _ = search.run([THIRD, larger])
    steps = descent(search, chosen, [THIRD, larger], [], ROLE)
    assert steps[0]["tried"] is False and "larger than the chosen design's" in steps[0]["reason"]


def test_descent_at_the_shortest_length():
    design = candidate(4, 0.5, 1.0, 0.2)
    search = Search(POINTS, LIMIT, Gains())
    search.run([design])
    steps = descent(search, design, [design], [], ROLE)
    assert steps[1]["tried"] is False and steps[1]["reason"] == "0.5 um is the shortest length"
