#!/usr/bin/env python3
"""Converter spectrum and linearity"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

BITS = 10
SPECTRUM_POINTS = 64
HISTOGRAM_HITS_PER_CODE = 4
HARMONICS = 9


class SpectrumError(ValueError):
    pass


def read_codes(path, bits=BITS):
    """Output codes, one integer a line, with '#' comments."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error.strerror}") from error
    return parse_codes(text, bits, str(path))


def parse_codes(text, bits=BITS, name="codes"):
    top = 2 ** bits - 1
    codes = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        try:
            code = int(line, 10)
        except ValueError:
            raise SpectrumError(f"{name} line {number}: {line!r} is not an integer code") from None
        if not 0 <= code <= top:
            raise SpectrumError(f"{name} line {number}: code {code} is outside 0 to {top}")
        codes.append(code)
    if not codes:
        raise SpectrumError(f"{name} holds no codes")
    return np.array(codes, dtype=np.int64)


def power_spectrum(codes):
    """One-sided power of each bin from DC to fs/2, with no window."""
    samples = np.asarray(codes, dtype=float)
    points = len(samples)
    power = np.abs(np.fft.rfft(samples)) ** 2
    # Double every bin that has a mirror image above fs/2.
    mirrored = np.ones_like(power)
    mirrored[1:(points + 1) // 2] = 2.0
    return power * mirrored


def harmonic_bins(signal_bin, points, count=HARMONICS):
    """Bins of harmonics 2 to count, folded into 0 to fs/2."""
    bins = []
    for order in range(2, count + 1):
        folded = (order * signal_bin) % points
        bins.append(min(folded, points - folded))
    return bins


def sine_metrics(codes, cycles=None):
    """SNDR, SFDR and THD in dB and ENOB of a coherent sine, with the signal in one bin."""
    points = len(codes)
    if points < SPECTRUM_POINTS:
        raise SpectrumError(f"{points} codes are too few for a spectrum, at least {SPECTRUM_POINTS} are needed")
    power = power_spectrum(codes)
    last = len(power) - 1
    if cycles is None:
        signal = 1 + int(np.argmax(power[1:]))
    else:
        signal = int(cycles)
        if signal != cycles or not 0 < signal < points / 2:
            raise SpectrumError(f"{cycles} cycles in {points} codes is not a bin between DC and fs/2")
    if signal == last and points % 2 == 0:
        raise SpectrumError("the signal sits at fs/2")

    carrier = power[signal]
    others = np.delete(power, [0, signal])
    noise = others.sum()
    if not carrier > 0 or not noise > 0:
        raise SpectrumError("the codes hold no signal or no error, so no ratio can be formed")
    harmonics = [power[b] for b in harmonic_bins(signal, points) if b not in (0, signal)]
    sndr = 10 * math.log10(carrier / noise)
    return {
        "cycles": signal,
        "sndr_db": sndr,
        "sfdr_db": 10 * math.log10(carrier / others.max()),
        "thd_db": 10 * math.log10(sum(harmonics) / carrier) if harmonics and sum(harmonics) > 0 else -math.inf,
        "enob": (sndr - 1.76) / 6.02,
    }


def transition_levels(codes, bits=BITS):
    """Transition levels 1 to 2^bits - 1 of a sine's code density, in units of its amplitude."""
    size = 2 ** bits
    codes = np.asarray(codes)
    if len(codes) < HISTOGRAM_HITS_PER_CODE * size:
        raise SpectrumError(f"{len(codes)} codes are too few for a code density test, "
                            f"at least {HISTOGRAM_HITS_PER_CODE * size} are needed")
    hits = np.bincount(codes, minlength=size)
    # The end codes carry the clipped tails, so the sine must reach both.
    if hits[0] == 0 or hits[-1] == 0:
        raise SpectrumError(f"the sine does not reach both end codes (code 0: {hits[0]} hits, "
                            f"code {size - 1}: {hits[-1]} hits)")
    below = np.cumsum(hits)[:-1] / len(codes)
    return -np.cos(math.pi * below)


def linearity(codes, bits=BITS):
    """DNL of codes 1 to 2^bits - 2 and end-point INL of transitions 1 to 2^bits - 1, in LSB."""
    levels = transition_levels(codes, bits)
    widths = np.diff(levels)
    lsb = (levels[-1] - levels[0]) / len(widths)
    dnl = widths / lsb - 1
    inl = (levels - levels[0]) / lsb - np.arange(len(levels))
    return dnl, inl


def worst(values):
    """The value of largest magnitude, with its sign."""
    return float(values[int(np.argmax(np.abs(values)))])


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR, SFDR and ENOB of a coherent sine, or INL and DNL "
                                                 "from a sine's code density, from a file of output codes.")
    parser.add_argument("codes", help="one code a line, '#' comments")
    parser.add_argument("--cycles", type=int, help="cycles of the sine in the record (found when not given)")
    parser.add_argument("--linearity", action="store_true", help="INL and DNL from the code density")
    parser.add_argument("--bits", type=int, default=BITS)
    args = parser.parse_args(argv)

    try:
        codes = read_codes(args.codes, args.bits)
        print(f"spectrum: {len(codes)} codes from {args.codes}")
        if args.linearity:
            dnl, inl = linearity(codes, args.bits)
            print(f"inl_lsb = {worst(inl):.4f}")
            print(f"dnl_lsb = {worst(dnl):.4f}")
        else:
            metrics = sine_metrics(codes, args.cycles)
            print(f"spectrum: signal in bin {metrics['cycles']}")
            print(f"sndr_db = {metrics['sndr_db']:.3f}")
            print(f"sfdr_db = {metrics['sfdr_db']:.3f}")
            print(f"thd_db = {metrics['thd_db']:.3f}")
            print(f"enob = {metrics['enob']:.3f}")
    except SpectrumError as error:
        print(f"spectrum: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
