"""Hann-windowed SNDR of a bitstream or any record, in a given band."""

import numpy as np

from .errors import MeasError


def sndr_db(x, fs, f_band, f_sig=None, sig_bins=3, dc_bins=3):
    """SNDR in dB of record x (sampled at fs) within 0..f_band, Hann window.

    The signal is the largest in-band bin (or the bin nearest f_sig) with `sig_bins` bins on
    each side, the Hann main lobe and its leakage; the noise and distortion is every other
    in-band bin above the first `dc_bins` bins (DC and its window lobe). Raises MeasError on
    a record shorter than 64 points, a band that holds no bin beyond DC and the signal, or
    a signal that is not the record's largest in-band component when f_sig is given.
    """
    x = np.asarray(x, dtype=float)
    n = x.size
    if n < 64:
        raise MeasError("record too short for a spectrum")
    if not (0 < f_band <= fs / 2):
        raise MeasError("band must lie between 0 and fs/2")
    # the periodic Hann window (the DFT-even one): a coherent sine's leakage stays in its
    # main lobe (the symmetric np.hanning(n) leaks about -116 dBc into every bin)
    w = np.hanning(n + 1)[:-1]
    spec = np.abs(np.fft.rfft((x - x.mean()) * w)) ** 2
    kband = int(np.floor(f_band / fs * n))
    if kband <= dc_bins + 2 * sig_bins + 1:
        raise MeasError("band too narrow for this record length")
    inband = spec[: kband + 1].copy()
    inband[:dc_bins] = 0.0
    if f_sig is None:
        ks = int(np.argmax(inband))
    else:
        ks = int(round(f_sig / fs * n))
        if ks <= dc_bins or ks > kband:
            raise MeasError("signal frequency outside the band")
        if abs(int(np.argmax(inband)) - ks) > sig_bins:
            raise MeasError("the signal is not the largest in-band component")
    lo, hi = max(ks - sig_bins, dc_bins), min(ks + sig_bins, kband)
    p_sig = inband[lo: hi + 1].sum()
    p_noise = inband.sum() - p_sig
    if p_sig <= 0:
        raise MeasError("no signal power")
    if p_noise <= 0:
        raise MeasError("no noise power: record too clean to measure")
    return 10.0 * np.log10(p_sig / p_noise)
