from dataclasses import dataclass

import numpy as np

CODES = 1024


class LinearityError(ValueError):
    """A record or a set of transitions that can't be judged."""


@dataclass
class Linearity:
    """DNL by code and end-point INL by transition, in LSB of the mean code width.

    dnl[k] is code k's and inl[k] is transition k's (from code k - 1 to k), positive when that transition lies above
    the line through transitions 1 and 1023. The end codes 0 and 1023 have no DNL and are never missing; their
    entries, and inl[0], are NaN.
    """

    dnl: np.ndarray
    inl: np.ndarray
    missing: np.ndarray

    @property
    def worst_dnl(self):
        return worst(self.dnl)

    @property
    def worst_inl(self):
        return worst(self.inl)

    def within(self, limit):
        return not self.missing.size and abs(self.worst_dnl) <= limit


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if not np.any(np.isfinite(values)):
        raise LinearityError("no values to pick a worst from")
    return float(values[np.nanargmax(np.abs(values))])


# HISTOGRAMS

def histogram(codes):
    codes = np.asarray(codes)
    if codes.ndim != 1 or not codes.size:
        raise LinearityError(f"expected a non-empty list of codes, got an array of shape {codes.shape}")
    if codes.dtype.kind == "f":
        if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise LinearityError("the record holds values that are not whole codes")
    elif codes.dtype.kind not in "iu":
        raise LinearityError(f"the record holds {codes.dtype} values, not codes")
    if codes.min() < 0 or codes.max() >= CODES:
        raise LinearityError(f"a code lies outside 0 to {CODES - 1}")
    counts = np.bincount(codes.astype(np.int64), minlength=CODES)
    if not counts[0] or not counts[-1]:
        raise LinearityError(f"the record never reaches code {0 if not counts[0] else CODES - 1}, so the end transitions are unknown")
    return counts


def ramp_transitions(codes):
    """Transition levels 1 to 1023 of a slow uniform ramp, in samples from its start."""
    return np.cumsum(histogram(codes))[:-1].astype(float)


def sine_transitions(codes):
    """Transition levels 1 to 1023 of an over-ranged sine, in units of its amplitude about its mean.

    The code density of a sine follows the arcsine law, so the fraction of samples below a transition gives its
    level as -cos(pi * fraction).
    """
    counts = histogram(codes)
    return -np.cos(np.pi * np.cumsum(counts)[:-1] / counts.sum())


# DNL AND INL

def from_transitions(levels):
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES - 1,):
        raise LinearityError(f"expected {CODES - 1} transition levels, got an array of shape {levels.shape}")
    if not np.all(np.isfinite(levels)):
        raise LinearityError("a transition level is not a finite number")
    lsb = (levels[-1] - levels[0]) / (CODES - 2)
    if not lsb > 0:
        raise LinearityError("the transitions do not rise from the first to the last")

    dnl = np.full(CODES, np.nan)
    dnl[1:-1] = np.diff(levels) / lsb - 1
    inl = np.full(CODES, np.nan)
    inl[1:] = (levels - levels[0]) / lsb - np.arange(CODES - 1)
    missing = np.flatnonzero(np.diff(levels) <= 0) + 1
    return Linearity(dnl, inl, missing)


def dnl_inl(codes):
    """DNL and INL of a slow ramp that over-ranges both ends."""
    return from_transitions(ramp_transitions(codes))


def sine_dnl_inl(codes):
    """DNL and INL by code density of a sine that over-ranges both ends, any number of whole cycles."""
    return from_transitions(sine_transitions(codes))
