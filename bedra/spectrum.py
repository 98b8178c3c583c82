import math

import numpy as np

FULL_SCALE_CODES = 1024


class RecordError(ValueError):
    """A record that can't be judged: missing, garbled or of the wrong length."""


def read_codes(path, length=None):
    """Codes of a record file, one "cycle code" pair a line. Raises RecordError on anything else."""
    try:
        text = open(path).read()
    except OSError as error:
        raise RecordError(f"no record at {path}: {error.strerror}") from None
    cycles, codes = [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2 or not all(word.lstrip("-").isdigit() for word in words):
            raise RecordError(f"{path}:{number}: not a 'cycle code' pair: {line.strip()!r}")
        cycles.append(int(words[0]))
        codes.append(int(words[1]))
    if not codes:
        raise RecordError(f"{path} holds no codes")
    if any(later != earlier + 1 for earlier, later in zip(cycles, cycles[1:])):
        raise RecordError(f"{path}: the cycles are not consecutive")
    check(codes, length)
    return cycles[0], np.array(codes)


def check(codes, length=None):
    codes = np.asarray(codes)
    if length is not None and len(codes) != length:
        raise RecordError(f"the record holds {len(codes)} codes, not {length}")
    if codes.size and (codes.min() < 0 or codes.max() >= FULL_SCALE_CODES):
        raise RecordError(f"a code lies outside 0 to {FULL_SCALE_CODES - 1}")


def power_spectrum(codes):
    """One-sided power per bin of a record, DC included, so that a tone's bin holds A**2/2."""
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    bins = np.abs(np.fft.rfft(codes)) ** 2 / count**2
    bins[1:] *= 2
    if count % 2 == 0:
        bins[-1] /= 2  # the Nyquist bin has no mirror image
    return bins


def sndr_db(codes, cycles):
    """SNDR of a coherent record whose tone completes `cycles` periods. No window: the record is coherent."""
    check(codes)
    bins = power_spectrum(codes)
    if not 0 < cycles < len(bins):
        raise RecordError(f"a tone of {cycles} cycles has no bin in a record of {len(codes)}")
    signal = bins[cycles]
    rest = bins[1:].sum() - signal
    if signal <= 0:
        raise RecordError("the record holds no tone")
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def enob(sndr):
    return (sndr - 1.76) / 6.02
