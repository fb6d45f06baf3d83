"""Error budget of the untrimmed rising threshold, VBAT = VTRIP x ratio."""

import math
from collections.abc import Mapping
from dataclasses import dataclass

import numpy as np

# Mismatch enters the worst-case sum at this many sigma.
MISMATCH_SIGMAS = 3


class BudgetError(ValueError):
    pass


def number(value, label):
    if value is None or isinstance(value, bool):
        raise BudgetError(f"{label} is not a number: {value!r}")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise BudgetError(f"{label} is not a number: {value!r}") from None
    if not math.isfinite(result):
        raise BudgetError(f"{label} is not finite: {value!r}")
    return result


@dataclass(frozen=True)
class Block:
    """VTRIP from the trip stage and VBAT/TRIP from the divider, each from its own block run."""

    vtrip: float
    ratio: float

    @classmethod
    def read(cls, reading, label="block result"):
        if not isinstance(reading, Mapping):
            raise BudgetError(f"{label} is not a set of readings: {reading!r}")
        missing = [key for key in ("vtrip", "ratio") if key not in reading]
        if missing:
            raise BudgetError(f"{label} has no {' or '.join(missing)}")
        vtrip = number(reading["vtrip"], f"{label} vtrip")
        ratio = number(reading["ratio"], f"{label} ratio")
        if vtrip <= 0:
            raise BudgetError(f"{label} vtrip must be positive, got {vtrip}")
        if ratio <= 1:
            raise BudgetError(f"{label} ratio must be above 1, got {ratio}")
        return cls(vtrip, ratio)

    @property
    def threshold(self):
        return self.vtrip * self.ratio


@dataclass(frozen=True)
class Contribution:
    """Threshold error at VBAT from one source, in volts.

    from_vtrip and from_ratio are the larger of the two moves' parts, for the
    table. high and low are the signed errors of the two moves, so that a
    source that moves the threshold the same way both times still counts.
    """

    name: str
    from_vtrip: float
    from_ratio: float
    high: float
    low: float

    @property
    def size(self):
        return max(abs(self.high), abs(self.low))


def error(nominal, moved):
    """ratio x dVTRIP and VTRIP x dratio of one moved pair of block runs."""
    return (nominal.ratio * (moved.vtrip - nominal.vtrip),
            nominal.vtrip * (moved.ratio - nominal.ratio))


def moved(name, nominal, plus, minus):
    """Contribution of a source moved both ways, from its block results."""
    parts = [error(nominal, block) for block in (plus, minus)]
    totals = [sum(part) for part in parts]
    return Contribution(name,
                        from_vtrip=max(abs(part[0]) for part in parts),
                        from_ratio=max(abs(part[1]) for part in parts),
                        high=max(totals + [0.0]),
                        low=min(totals + [0.0]))


@dataclass(frozen=True)
class Mismatch:
    sigma_vtrip: float
    sigma_ratio: float
    sigma: float
    samples: int


def mismatch_sigma(nominal, vtrips, ratios):
    """Sigma at VBAT of independent VTRIP and ratio samples, ratio x sVTRIP and VTRIP x sratio in quadrature."""
    vtrips = np.array([number(value, f"mismatch sample {index} vtrip")
                       for index, value in enumerate(vtrips, start=1)])
    ratios = np.array([number(value, f"mismatch sample {index} ratio")
                       for index, value in enumerate(ratios, start=1)])
    if len(vtrips) < 2 or len(ratios) < 2:
        raise BudgetError(f"need two or more samples of each block, got {len(vtrips)} and {len(ratios)}")
    sigma_vtrip = float(np.std(vtrips, ddof=1))
    sigma_ratio = float(np.std(ratios, ddof=1))
    sigma = math.hypot(nominal.ratio * sigma_vtrip, nominal.vtrip * sigma_ratio)
    return Mismatch(sigma_vtrip, sigma_ratio, sigma, min(len(vtrips), len(ratios)))


def mismatch(name, nominal, vtrips, ratios, sigmas=MISMATCH_SIGMAS):
    spread = mismatch_sigma(nominal, vtrips, ratios)
    return Contribution(name,
                        from_vtrip=sigmas * nominal.ratio * spread.sigma_vtrip,
                        from_ratio=sigmas * nominal.vtrip * spread.sigma_ratio,
                        high=sigmas * spread.sigma,
                        low=-sigmas * spread.sigma), spread


@dataclass(frozen=True)
class Budget:
    nominal: Block
    contributions: tuple

    @property
    def worst(self):
        return sum(item.size for item in self.contributions)

    @property
    def rss(self):
        return math.sqrt(sum(item.size ** 2 for item in self.contributions))

    @property
    def low(self):
        return self.nominal.threshold + sum(item.low for item in self.contributions)

    @property
    def high(self):
        return self.nominal.threshold + sum(item.high for item in self.contributions)

    def only(self, names):
        names = set(names)
        unknown = names - {item.name for item in self.contributions}
        if unknown:
            raise BudgetError(f"no contribution named {', '.join(sorted(unknown))}")
        return budget(self.nominal, (item for item in self.contributions if item.name in names))


def budget(nominal, contributions):
    contributions = tuple(contributions)
    if not contributions:
        raise BudgetError("no contributions")
    names = [item.name for item in contributions]
    if len(set(names)) != len(names):
        raise BudgetError(f"a source is listed twice: {names}")
    for item in contributions:
        for label in ("from_vtrip", "from_ratio", "high", "low"):
            number(getattr(item, label), f"{item.name} {label}")
    return Budget(nominal, contributions)
