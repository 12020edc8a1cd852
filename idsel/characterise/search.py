# ----------------------------------------------------------------------
# search.py  Bracketed secant search of setup, hold and pulse width
# ----------------------------------------------------------------------

from dataclasses import dataclass, field

# The search ends when the passing and the failing time lie this close.
TOLERANCE = 0.25e-12

# A warm start first steps this far from its guess, doubling on a miss.
FIRST_STEP = 5e-12

# runs of one search, counted, never timed
RUN_LIMIT = 60


class SearchError(RuntimeError):
    pass


@dataclass
class Search:
    """The answer of one search and every point it ran, in order."""
    answer: float = 0.0
    points: list = field(default_factory=list)

    @property
    def runs(self):
        return len(self.points)


def _margin(measure, x, search):
    if search.runs >= RUN_LIMIT:
        raise SearchError(f"no answer within {RUN_LIMIT} runs")
    value = measure(x)
    search.points.append((x, value))
    return value


def _refine(measure, failing, passing, search, tolerance):
    """Shrink a bracket of a failing and a passing point by false position with the Illinois step."""
    (low, low_margin), (high, high_margin) = failing, passing
    kept = None
    while high - low > tolerance:
        guess = high - high_margin * (high - low) / (high_margin - low_margin)

        # Keep each point half a tolerance inside the bracket, so that a
        # root near one end closes the bracket on the next run.
        guess = min(max(guess, low + tolerance / 2), high - tolerance / 2)
        value = _margin(measure, guess, search)
        if value >= 0:
            high, high_margin = guess, value
            if kept == "high":
                low_margin /= 2
            kept = "high"
        else:
            low, low_margin = guess, value
            if kept == "low":
                high_margin /= 2
            kept = "low"
    return high


def coarse(measure, low, high, tolerance=TOLERANCE):
    """The least passing time between low and high, which must fail at low and pass at high."""
    search = Search()
    low_margin = _margin(measure, low, search)
    high_margin = _margin(measure, high, search)
    if low_margin >= 0 and high_margin >= 0:
        raise SearchError(f"the cell passes at both ends of the coarse bracket ({low * 1e12:.1f} and "
                          f"{high * 1e12:.1f} ps): it never fails there")
    if low_margin < 0 and high_margin < 0:
        raise SearchError(f"the cell fails at both ends of the coarse bracket ({low * 1e12:.1f} and "
                          f"{high * 1e12:.1f} ps): it never passes there")
    if low_margin >= 0:
        raise SearchError(f"the cell passes at {low * 1e12:.1f} ps and fails at {high * 1e12:.1f} ps, "
                          f"the wrong way round")
    search.answer = _refine(measure, (low, low_margin), (high, high_margin), search, tolerance)
    return search


def warm(measure, guess, low, high, tolerance=TOLERANCE, step=FIRST_STEP):
    """The least passing time near guess, widening the bracket on a miss, within low and high."""
    search = Search()
    if not low <= guess <= high:
        guess = min(max(guess, low), high)
    margin = _margin(measure, guess, search)
    point = (guess, margin)
    direction = -1 if margin >= 0 else 1
    while True:
        edge = low if direction < 0 else high
        if point[0] == edge:
            verdict = "passes" if direction < 0 else "fails"
            raise SearchError(f"the cell {verdict} everywhere from {guess * 1e12:.1f} ps to the coarse "
                              f"bracket's end at {edge * 1e12:.1f} ps")
        x = min(max(point[0] + direction * step, low), high)
        value = _margin(measure, x, search)
        if (value >= 0) != (point[1] >= 0):
            failing, passing = ((x, value), point) if value < 0 else (point, (x, value))
            search.answer = _refine(measure, failing, passing, search, tolerance)
            return search
        point = (x, value)
        step *= 2
