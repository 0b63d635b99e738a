"""The comparator of least gate area that meets its offset with latch gains measured on itself."""
import numpy as np

from .comparator import combine_offset
from ..spec import is_number
from .worst import Point, SizingError

ROLES = ("latch_n", "latch_p")


def offset_at(candidate, index, gains):
    """Offset sigma in mV of one candidate at one point, with that point's gains or without the latch."""
    latch = {role: candidate.latch_mv[role][index] for role in ROLES}
    total, _ = combine_offset(candidate.pair_mv[index], candidate.instances, latch, gains)
    return float(total)


def checked(gains, candidate, point):
    """The measured gains of one point, refused unless both are finite and positive."""
    if not isinstance(gains, dict):
        raise SizingError(f"latch gain run of {label(candidate)} at {where(point)}: no gains")
    for role in ROLES:
        value = gains.get(role)
        if not is_number(value) or value <= 0:
            raise SizingError(f"latch gain run of {label(candidate)} at {where(point)}: {role} gain {value!r} is "
                              "not a positive number")
    return {role: float(gains[role]) for role in ROLES}


def where(point):
    return f"{point.corner}, {point.temperature:g} C, {point.vdd:g} V"


def label(candidate):
    chosen = candidate.chosen
    return f"input {chosen['input']} x {chosen['input_length']:g} um, tail {chosen['tail']}"


class Search:
    """Walks the candidates from the least gate area up and measures the latch gains of each on
    itself, one batch of points at a time, until one meets the offset limit at every point.

    The gains are measured at the top temperature of every corner and supply first. The gain falls
    as the temperature rises, so a colder point takes the top temperature's gain as a lower bound,
    which overstates its latch share; a colder point is measured too when that bound could fail
    the limit or exceed the worst measured offset. A design that meets on these is measured at the
    bottom temperature before it is taken, which checks the bound at the far end."""

    def __init__(self, points, limit_mv, measure, workers=1):
        self.points = list(points)
        self.limit = limit_mv
        self.measure = measure
        self.workers = max(1, workers)
        self.top = max(point.temperature for point in self.points)
        self.hot = [point for point in self.points if point.temperature == self.top]
        self.index = {point: number for number, point in enumerate(self.points)}
        self.measured = {}      # candidate key to {point: gains}
        self.reference = {}     # point to the gains last measured there, on any candidate
        self.runs = 0

    def gains_of(self, candidate, points):
        own = self.measured.setdefault(candidate.key, {})
        wanted = [point for point in points if point not in own]
        if wanted:
            found = self.measure(candidate, wanted)
            if not isinstance(found, dict):
                raise SizingError(f"latch gain run of {label(candidate)}: no gains")
            for point in wanted:
                own[point] = checked(found.get(point), candidate, point)
                self.reference[point] = own[point]
            self.runs += len(wanted)
        return own

    def bound(self, candidate, point):
        """The gains used at a point: its own where measured, else the top temperature's."""
        own = self.measured.get(candidate.key, {})
        if point in own:
            return own[point], True
        for hot in self.hot:
            if hot.corner == point.corner and hot.vdd == point.vdd and hot in own:
                return own[hot], False
        return None, False

    def evaluate(self, candidate, stop_at_failure=True):
        """(met, offset in mV, point) at the candidate's failing or worst point."""
        floor = [offset_at(candidate, self.index[point], None) for point in self.points]
        worst_floor = max(range(len(floor)), key=lambda number: (floor[number], -number))
        if floor[worst_floor] > self.limit and stop_at_failure:
            return False, floor[worst_floor], self.points[worst_floor], "fails with the pair alone"

        def estimate(point):
            gains = self.measured.get(candidate.key, {}).get(point) or self.reference.get(point)
            return offset_at(candidate, self.index[point], gains)

        failed = self.run_batches(candidate, sorted(self.hot, key=lambda point: (-estimate(point), self.index[point])),
                                  stop_at_failure)
        if failed:
            return failed

        # colder points that could fail or be the worst are measured as well
        own = self.measured[candidate.key]
        worst = max(offset_at(candidate, self.index[point], gains) for point, gains in own.items())
        unsure = [point for point in self.points if point not in own
                  and offset_at(candidate, self.index[point], self.bound(candidate, point)[0]) > min(worst, self.limit)]
        failed = self.run_batches(candidate, unsure, stop_at_failure)
        if failed:
            return failed

        offsets = [(offset_at(candidate, self.index[point], self.bound(candidate, point)[0]), point)
                   for point in self.points]
        value, point = max(offsets, key=lambda item: (item[0], -self.index[item[1]]))
        if value > self.limit:
            return False, value, point, "fails with its own gains"
        return True, value, point, "meets with its own gains"

    def run_batches(self, candidate, points, stop_at_failure):
        """Measures points a batch at a time; the failure at the worst point of the first batch
        with one, or None."""
        failures = []
        for start in range(0, len(points), self.workers):
            batch = points[start:start + self.workers]
            own = self.gains_of(candidate, batch)
            offsets = [(offset_at(candidate, self.index[point], own[point]), point) for point in batch]
            failures += [(value, point) for value, point in offsets if value > self.limit]
            if failures and stop_at_failure:
                value, point = max(failures, key=lambda item: (item[0], -self.index[item[1]]))
                return False, value, point, "fails with its own gains"
        return None

    def run(self, candidates):
        """The chosen candidate, whether it meets, and the log of every candidate looked at."""
        ordered = sorted(candidates, key=lambda candidate: (candidate.area_um2, candidate.key))
        if not ordered:
            raise SizingError("no comparator within the finger and length limits meets the decision, reset "
                              "and tail requirements")
        log = []
        for candidate in ordered:
            met, value, point, outcome = self.evaluate(candidate)
            if met:
                met, value, point, outcome = self.confirm(candidate)
            log.append(entry(candidate, outcome, value, point, len(self.measured.get(candidate.key, {}))))
            if met:
                return candidate, True, log

        # nothing meets: the candidate of least offset without the latch
        fallback = min(ordered, key=lambda candidate: (float(np.max(candidate.offset_mv(None))),
                                                      candidate.area_um2, candidate.key))
        met, value, point, outcome = self.confirm(fallback)
        log.append(entry(fallback, f"kept as the closest: {outcome}", value, point,
                         len(self.measured.get(fallback.key, {}))))
        return fallback, False, log

    def confirm(self, candidate):
        """Measures a design that meets on its bounds at the bottom temperature too, and at every
        point where a bottom gain falls below the top one, since the bound then does not hold.
        The design is judged again on these gains."""
        bottom = min(point.temperature for point in self.points)
        own = self.gains_of(candidate, self.hot + [point for point in self.points if point.temperature == bottom])
        for point in self.points:
            if point.temperature != bottom:
                continue
            top, _ = self.bound(candidate, Point(point.corner, self.top, point.vdd))
            if top is not None and any(own[point][role] < top[role] for role in ROLES):
                self.gains_of(candidate, self.points)
                break
        return self.evaluate(candidate, stop_at_failure=False)

    def gains(self, candidate):
        """Gains at every point, with whether each was measured or bounded."""
        out = {}
        for point in self.points:
            gains, measured = self.bound(candidate, point)
            if gains is None:
                raise SizingError(f"{label(candidate)}: no latch gain measured at the top temperature of "
                                  f"{point.corner}, {point.vdd:g} V")
            out[point] = {**gains, "measured": measured}
        return out


def entry(candidate, outcome, value, point, runs):
    return {"sizes": dict(candidate.chosen), "area_um2": candidate.area_um2, "outcome": outcome,
            "offset_sigma_mv": value, **point.as_dict(), "measured_points": runs}


def descent(search, chosen, candidates, rejected, role):
    """Each next-smaller pair of the chosen design, one finger step and one length step down, with
    its outcome or the reason it was not tried."""
    fingers, length = chosen.chosen["input"], chosen.chosen["input_length"]
    steps = []
    shorter = [value for value in role.lengths_um if value < length]
    for name, option in (("one finger step fewer", (fingers - role.finger_step, length)),
                         ("one length step shorter", (fingers, shorter[-1] if shorter else None))):
        step = {"step": name, "input": option[0], "input_length": option[1]}
        same = {key: value for key, value in chosen.chosen.items() if key.startswith("latch")}
        if option[0] < role.min_fingers:
            steps.append({**step, "tried": False, "reason": f"below the least finger count, {role.min_fingers}"})
            continue
        if option[1] is None:
            steps.append({**step, "tried": False, "reason": f"{length:g} um is the shortest length"})
            continue
        match = next((candidate for candidate in candidates if candidate.chosen["input"] == option[0]
                      and candidate.chosen["input_length"] == option[1]
                      and all(candidate.chosen[key] == value for key, value in same.items())), None)
        if match is None:
            reason = next((why for sizes, why in rejected if sizes.get("input") == option[0]
                           and sizes.get("input_length") == option[1]
                           and all(sizes.get(key) == value for key, value in same.items())), None)
            steps.append({**step, "tried": False,
                          "reason": f"fails without a gain run: {reason}" if reason else "not among the options"})
            continue
        step["tail"] = match.chosen["tail"]
        step["area_um2"] = match.area_um2
        if match.area_um2 > chosen.area_um2:
            steps.append({**step, "tried": False,
                          "reason": f"its gate area with the tail it needs, {match.area_um2:.1f} um2, is larger "
                                    f"than the chosen design's {chosen.area_um2:.1f} um2"})
            continue
        met, value, point, outcome = search.evaluate(match)
        steps.append({**step, "tried": True, "met": met, "outcome": outcome, "offset_sigma_mv": value,
                      **point.as_dict()})
    return steps
