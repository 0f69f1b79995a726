#!/usr/bin/env python3
"""Loop bench FFT check: a second calculation of `sucsize fft`'s figures.

usage: tools/fftcheck.py RECORD

Reads a loop record as benches/loop.sp writes it (loop.rec) and prints
tone_dbfs, notch_db and sqnr_db by the definitions of the loop note
(doc/loop.md, section FFT figures), with its own reader and numpy's real
FFT in place of the Tcl tool's reader and math::fourier. It imports nothing
of the Tcl side and shares no code with it, so that a fault of either reader
or transform shows as a disagreement (tests/fft.test compares the two); the
definitions themselves are checked against a hand calculation there.
Same print rules: a line saying why and exit 0 when a figure is withheld
(rows other than n, a constant record, a tone more than 1 dB from
20 log10(amp)); exit 1, the file and line on stderr, for a record that
can't be read; exit 2 on a usage error.
"""

import re
import sys

import numpy as np

LOBE = 2  # tone bins k - 2 .. k + 2: the Hann main lobe and a bin each side
LEVEL_TOL_DB = 1.0
ENBW = 1.5  # periodic Hann: N sum w^2 / (sum w)^2

# float() alone would also take nan, inf, '1_0' and surrounding blanks
NUMBER = re.compile(r"^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$")


class RecordError(Exception):
    pass


def fail(path, line, why):
    raise RecordError(f"'{path}' line {line}: {why}")


def in_band(n, k):
    tone = set(range(k - LOBE, k + LOBE + 1))
    return [m for m in range(n // 2 + 1)
            if abs(m - n / 4) <= n / 256 and m not in tone]


def read_record(path):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise RecordError(f"no record '{path}' ({e.strerror})")
    except UnicodeDecodeError as e:
        raise RecordError(f"'{path}': not text ({e.reason} at byte {e.start})")
    lines = text.split("\n")
    head = lines[0]
    mo = re.match(r"^#\s*loop record:(.*)$", head)
    if not mo:
        fail(path, 1, "no '# loop record:' header line")
    pairs = mo.group(1).split()
    if len(pairs) % 2:
        fail(path, 1, f"the header's keys and values do not pair: '{head}'")
    header = {}
    for key, value in zip(pairs[0::2], pairs[1::2]):
        if key in header:
            fail(path, 1, f"key '{key}' given twice in the header")
        header[key] = value
    for key in ("n", "k", "amp"):
        if key not in header:
            fail(path, 1, f"the header has no '{key}'")
        if not NUMBER.match(header[key]):
            fail(path, 1, f"the header's {key} '{header[key]}' is not a number")
    whole = {}
    for key in ("n", "k"):
        v = float(header[key])
        if v != int(v):
            fail(path, 1, f"the header's {key} '{header[key]}' is not a whole number")
        whole[key] = int(v)
    n, k = whole["n"], whole["k"]
    amp = float(header["amp"])
    if amp <= 0:
        fail(path, 1, f"the header's amp {amp} is not above 0")
    if n < 4 or n & (n - 1):
        fail(path, 1, f"n {n} is not a power of two (4 or more)")
    if k - LOBE < 0 or k + LOBE > n // 2:
        fail(path, 1, f"the tone's bins {k - LOBE} to {k + LOBE} leave the bins 0 to {n // 2}")
    if not in_band(n, k):
        fail(path, 1, f"no bin of fs/4 +- fs/256 lies outside the tone's bins (n {n}, k {k})")
    if len(lines) < 2 or not lines[1].strip():
        fail(path, 2, "no column names on line 2")
    names = lines[1].split()
    if names.count("y") != 1:
        fail(path, 2, ("two columns" if names.count("y") else "no column")
             + f" named y in '{lines[1].strip()}'")
    col = names.index("y")
    y = []
    for no, line in enumerate(lines[2:], start=3):
        if not line.strip():
            continue
        row = line.split()
        if len(row) != len(names):
            fail(path, no, f"{len(row)} fields, the column names give {len(names)}")
        for v in row:
            if not NUMBER.match(v):
                fail(path, no, f"'{v}' is not a number")
        y.append(float(row[col]))
    return n, k, amp, np.array(y)


def figures(n, k, amp, y):
    """The lines to print."""
    level = 20 * np.log10(amp)
    if len(y) != n:
        return [f"no figure: the record holds {len(y)} decisions, its header says n {n}"]
    if np.all(y == y[0]):
        return [f"no figure: every decision is {y[0]:g}, a dead loop (a constant record has no tone)"]
    i = np.arange(n)
    w = 0.5 - 0.5 * np.cos(2 * np.pi * i / n)  # periodic; np.hanning is symmetric
    x = np.fft.rfft(w * y)
    p = 2 * np.abs(x) ** 2 / (ENBW * w.sum() ** 2)
    m = np.arange(n // 2 + 1)
    tone = np.abs(m - k) <= LOBE
    band = np.zeros(n // 2 + 1, dtype=bool)
    band[in_band(n, k)] = True
    out = [f"loop fft: N {n}, tone bins {k - LOBE} to {k + LOBE}, {int((~tone).sum())} Nyquist bins, "
           f"{int(band.sum())} in-band bins, level {level:.4f} dBFS"]
    p_tone = p[tone].sum()
    if p_tone <= 0:
        return out + ["no figure: the tone's bins hold no power"]
    tone_dbfs = 10 * np.log10(p_tone / 0.5)
    out.append(f"tone_dbfs = {tone_dbfs:.4f}")
    off = tone_dbfs - level
    if abs(off) > LEVEL_TOL_DB:
        return out + [f"no notch_db, no sqnr_db: the tone is {off:+.2f} dB from its level "
                      f"{level:.4f} dBFS (amp {amp:g}), more than {LEVEL_TOL_DB:g} dB"]
    mean_in = p[band].mean()
    if mean_in <= 0:
        return out + ["no notch_db, no sqnr_db: the in-band bins hold no power"]
    mean_all = p[~tone].mean()
    out.append(f"notch_db = {10 * np.log10(mean_all / mean_in):.4f}")
    out.append(f"sqnr_db = {10 * np.log10(p_tone / (mean_in * n / 128)):.4f}")
    return out


def main(argv):
    if len(argv) != 1:
        print("usage: tools/fftcheck.py RECORD", file=sys.stderr)
        return 2
    try:
        n, k, amp, y = read_record(argv[0])
    except RecordError as e:
        print(f"fftcheck: {e}", file=sys.stderr)
        return 1
    print("\n".join(figures(n, k, amp, y)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
