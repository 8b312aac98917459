"""DC linearity of the converter"""

import math

BITS = 10
CODES = 1 << BITS
LAST_CODE = CODES - 1


def lsb_volts(vref):
    """Ideal LSB of the differential input."""
    return 2.0 * vref / CODES


def ideal_transitions(vref):
    """Ideal inputs of the first (0 to 1) and last (1022 to 1023) transitions."""
    lsb = lsb_volts(vref)
    return -vref + lsb, vref - lsb


def search_transitions(convert, brackets, resolution, probes_per_end=4, max_rounds=12, crossovers=None):
    """Find where each end's code first reaches its target, to the given resolution.

    convert takes a list of inputs and returns their codes. brackets maps a target
    code to (low, high), an input range whose low end gives a code below the
    target. A bracket that turns out not to hold the transition is widened by its
    own width, and a search that has not converged after max_rounds fails, as does
    one whose codes cross over by more than twice the resolution. The width of
    each crossover is stored in crossovers, when given, by target.
    """
    state = {target: list(bracket) for target, bracket in brackets.items()}
    known = {target: [False, False] for target in brackets}
    for _ in range(max_rounds):
        open_targets = [t for t, (lo, hi) in state.items() if hi - lo > resolution]
        if not open_targets:
            return {t: 0.5 * (lo + hi) for t, (lo, hi) in state.items()}

        # place probes inside each open bracket
        plan = []
        for target in open_targets:
            lo, hi = state[target]
            step = (hi - lo) / (probes_per_end + 1)
            plan += [(target, lo + step * (k + 1)) for k in range(probes_per_end)]
        plan_inputs = [v for _, v in plan]
        codes = convert(plan_inputs)
        if len(codes) != len(plan):
            raise ValueError(f"expected {len(plan)} codes, got {len(codes)}")

        # narrow each bracket to the first probe at or above its target
        for target in open_targets:
            lo, hi = state[target]
            width = hi - lo
            results = [(v, c) for (t, v), c in zip(plan, codes) if t == target]
            below = [v for v, c in results if c < target]
            above = [v for v, c in results if c >= target]
            if not above:
                state[target] = [max(below), hi if known[target][1] else hi + width]
                known[target][0] = True
            elif not below:
                state[target] = [lo if known[target][0] else lo - width, min(above)]
                known[target][1] = True
            elif max(below) > min(above):
                # Codes that cross over by less than twice the resolution come from
                # the converter's frame-to-frame memory, and the overlap itself is
                # taken as the bracket, so its midpoint is still within the resolution.
                if max(below) - min(above) > 2 * resolution:
                    raise ValueError(f"code {target} is not monotonic between "
                                     f"{min(above):.6f} and {max(below):.6f} V")
                state[target] = [min(above), max(below)]
                known[target] = [True, True]
                if crossovers is not None:
                    crossovers[target] = max(below) - min(above)
            else:
                state[target] = [max(below), min(above)]
                known[target] = [True, True]
    raise RuntimeError(f"transition search did not converge in {max_rounds} rounds")


class EndpointLine:
    """The line through the two end transitions, in input volts against code."""

    def __init__(self, first_transition, last_transition, vref):
        if not last_transition > first_transition:
            raise ValueError("the last transition must lie above the first")
        self.first = first_transition
        self.last = last_transition
        self.vref = vref
        self.step = (last_transition - first_transition) / (LAST_CODE - 1)

    def centre(self, code):
        """Input at the centre of a code on the line."""
        return self.first + (code - 0.5) * self.step

    def offset_lsb(self):
        """Midpoint of the end transitions from zero, in ideal LSB."""
        return 0.5 * (self.first + self.last) / lsb_volts(self.vref)

    def gain_error_lsb(self):
        """Span of the end transitions beyond the ideal 1022 LSB."""
        return (self.last - self.first) / lsb_volts(self.vref) - (LAST_CODE - 1)


def spread_codes(count):
    """Codes spread evenly over the range, ends excluded."""
    if count < 2:
        raise ValueError("need at least two test codes")
    low, high = 8, LAST_CODE - 8
    return sorted({round(low + (high - low) * k / (count - 1)) for k in range(count)})


def placed_inputs(line, codes, spread=0.375):
    """Two inputs a code, spread LSB either side of its centre on the line."""
    inputs = []
    for code in codes:
        centre = line.centre(code)
        inputs.append((code, centre - spread * line.step))
        inputs.append((code, centre + spread * line.step))
    return inputs


def inl_figure(placed, codes_out):
    """Largest distance in codes between an output and the code whose centre it straddles."""
    if len(placed) != len(codes_out):
        raise ValueError(f"{len(placed)} inputs but {len(codes_out)} codes")
    if not placed:
        raise ValueError("no inputs")
    worst = 0
    for (code, _), out in zip(placed, codes_out):
        if out is None or (isinstance(out, float) and math.isnan(out)):
            raise ValueError(f"no code for the input at code {code}")
        worst = max(worst, abs(int(out) - code))
    return worst
