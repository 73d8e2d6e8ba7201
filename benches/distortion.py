"""Third harmonic of the distortion bench, from an FFT of the settled periods that its deck writes."""

import math
import os
import sys
from pathlib import Path

import numpy as np

FREQUENCY = 10e3  # Hz, the deck's frequency
RECORD = "distortion.data"

# record limits
SETTLE_LIMIT = 8  # periods before the record
PERIODS_LEAST = 2
PERIODS_LIMIT = 8
SAMPLES_LEAST = 32  # a period
SAMPLES_LIMIT = 512  # a period
GRID_TOLERANCE = 1e-4  # of a sample step
SWING = 2.0  # Vpp
SWING_TOLERANCE = 0.05  # of SWING
SETTLED_DBC = -110  # largest bin between harmonics


class RecordError(Exception):
    """A record the FFT cannot use; the message names the fault."""


def read_record(path):
    """Times and values of a wrdata file with one vector, as two arrays."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot be read ({error.strerror or error.__class__.__name__})") from None
    except UnicodeDecodeError:
        raise RecordError("is not text") from None

    times, values = [], []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != 2:
            raise RecordError(f"line {number} has {len(fields)} fields, expected time and value")
        try:
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise RecordError(f"line {number} is not two numbers") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise RecordError(f"line {number} is not finite")
        times.append(time)
        values.append(value)

    if len(times) < 2:
        raise RecordError(f"{len(times)} samples, too short for a record")
    return np.array(times), np.array(values)


def check_record(times, values, frequency=FREQUENCY):
    """Periods in the record and samples a period, once the record is found fit for the FFT."""
    count = len(times)
    step = (times[-1] - times[0]) / (count - 1)
    if step <= 0:
        raise RecordError("time does not increase")
    if np.max(np.abs(np.diff(times) - step)) > GRID_TOLERANCE * step:
        raise RecordError("time grid is not uniform")

    per_period = 1 / (frequency * step)
    samples = round(per_period)
    if abs(per_period - samples) > GRID_TOLERANCE:
        raise RecordError(f"{per_period:.6f} samples a period, not a whole number")
    if not SAMPLES_LEAST <= samples <= SAMPLES_LIMIT:
        raise RecordError(f"{samples} samples a period, outside {SAMPLES_LEAST} to {SAMPLES_LIMIT}")

    if count % samples:
        raise RecordError(f"{count} samples are not whole periods of {samples}")
    periods = count // samples
    if not PERIODS_LEAST <= periods <= PERIODS_LIMIT:
        raise RecordError(f"{periods} periods, outside {PERIODS_LEAST} to {PERIODS_LIMIT}")

    settled = times[0] * frequency
    if abs(settled - round(settled)) * samples > GRID_TOLERANCE:
        raise RecordError(f"record starts {settled:.6f} periods in, not on a whole period")
    if not 1 <= round(settled) <= SETTLE_LIMIT:
        raise RecordError(f"record starts after {round(settled)} periods, outside 1 to {SETTLE_LIMIT}")

    swing = np.max(values) - np.min(values)
    if abs(swing - SWING) > SWING_TOLERANCE * SWING:
        raise RecordError(f"output swings {swing:.4f} Vpp, not within {SWING_TOLERANCE:.0%} of {SWING:g} Vpp")

    # A record that drifts or rings leaks into the bins between harmonics, so we keep at least two periods
    # to have such bins.
    spectrum = np.abs(np.fft.rfft(values))
    if spectrum[periods] == 0:
        raise RecordError("no fundamental")
    between = spectrum[np.arange(len(spectrum)) % periods != 0]
    leakage = 20 * math.log10(max(np.max(between), 1e-300) / spectrum[periods])
    if leakage > SETTLED_DBC:
        raise RecordError(f"not settled, {leakage:.1f} dBc between harmonics, above {SETTLED_DBC} dBc")
    return periods, samples


def harmonic_dbc(values, periods, harmonic):
    """Harmonic over fundamental in dB, for a record of whole periods."""
    spectrum = np.abs(np.fft.rfft(values))
    if spectrum[periods] == 0:
        raise RecordError("no fundamental")
    if harmonic * periods >= len(spectrum):
        raise RecordError(f"harmonic {harmonic} is above the record's Nyquist frequency")
    if spectrum[harmonic * periods] == 0:
        raise RecordError(f"harmonic {harmonic} is exactly zero")
    return 20 * math.log10(spectrum[harmonic * periods] / spectrum[periods])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("distortion: SIGNOFF_DIR is not set, so the record cannot be found", file=sys.stderr)
        return 1
    path = Path(folder) / RECORD
    try:
        times, values = read_record(path)
        periods, _ = check_record(times, values)
        hd3 = harmonic_dbc(values, periods, 3)
    except RecordError as error:
        print(f"distortion: {path}: {error}", file=sys.stderr)
        return 1
    print(f"hd3_dbc = {hd3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
