import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import bench_deck

BENCH = Path("benches/distortion.sp")
POST = Path("benches/distortion.py")
SIZED = Path("build/miller/sized.json")

spec = importlib.util.spec_from_file_location("distortion_post", POST)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

PERIOD = 1 / post.FREQUENCY
FOURIER_ROW = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+\S+\s*$", re.MULTILINE)
SPICE_SCALE = {"": 1.0, "k": 1e3, "meg": 1e6}

# the two methods read the same samples, so they agree far closer than this
AGREEMENT_DB = 0.1


def _record(periods=2, samples=128, settle=2, amplitude=1.0, hd3=1e-4, hd2=0.0, step=None, between=0.0):
    """Times and values of a sine at VDD/2 with known harmonics, and a tone halfway between the first two."""
    step = PERIOD / samples if step is None else step
    times = settle * PERIOD + step * np.arange(periods * samples)
    phase = 2 * np.pi * post.FREQUENCY * times
    tones = np.sin(phase) + hd2 * np.cos(2 * phase) + hd3 * np.sin(3 * phase + 0.7) + between * np.sin(1.5 * phase)
    return times, 1.65 + amplitude * tones


def _write(folder, times, values):
    text = "".join(f" {time:.10e}  {value:.10e} \n" for time, value in zip(times, values))
    (Path(folder) / post.RECORD).write_text(text)


def _run_post(folder):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=environment)


def _deck_parameters():
    parameters = {}
    for line in BENCH.read_text().splitlines():
        if line.startswith(".param "):
            for name, value, scale in re.findall(r"(\w+)=([\d.]+)([a-z]*)\b", line):
                parameters[name] = float(value) * SPICE_SCALE[scale]
    return parameters


# FFT against known harmonics

@pytest.mark.parametrize("periods, samples", [(2, 128), (2, 32), (8, 512)])
def test_fft_reads_minus_80_dbc(periods, samples):
    times, values = _record(periods=periods, samples=samples, hd3=1e-4, hd2=1e-3)

    assert post.check_record(times, values) == (periods, samples)
    assert post.harmonic_dbc(values, periods, 3) == pytest.approx(-80.0, abs=1e-6)
    assert post.harmonic_dbc(values, periods, 2) == pytest.approx(-60.0, abs=1e-6)


def test_post_prints_the_figure(tmp_path):
    _write(tmp_path, *_record(hd3=1e-4))

    result = _run_post(tmp_path)

    assert result.returncode == 0, result.stderr
    assert result.stdout == "hd3_dbc = -80.000\n"


# limits of the record, each met and just missed

def _shifted(index, fraction):
    times, values = _record()
    times[index] += fraction * PERIOD / 128
    return times, values


def _delayed(fraction):
    times, values = _record()
    return times + fraction * PERIOD / 128, values


def _cut(count):
    times, values = _record()
    return times[:count], values[:count]


PAST = [
    ("31 samples a period", lambda: _record(samples=31), "31 samples a period"),
    ("513 samples a period", lambda: _record(samples=513), "513 samples a period"),
    ("1 period", lambda: _record(periods=1), "1 periods"),
    ("9 periods", lambda: _record(periods=9), "9 periods"),
    ("no settling", lambda: _record(settle=0), "after 0 periods"),
    ("9 settling periods", lambda: _record(settle=9), "after 9 periods"),
    ("grid step moved", lambda: _shifted(100, 1.1e-4), "not uniform"),
    ("period not whole", lambda: _record(step=PERIOD / (128 + 1.1e-4)), "not a whole number"),
    ("start off a period", lambda: _delayed(1.1e-4), "not on a whole period"),
    ("swing low", lambda: _record(amplitude=0.9495, hd3=0), "swings 1.8990"),
    ("swing high", lambda: _record(amplitude=1.0505, hd3=0), "swings 2.1010"),
    ("half a period short", lambda: _cut(192), "192 samples are not whole periods"),
    ("not settled", lambda: _record(between=10 ** (-109.9 / 20)), "not settled, -109.9 dBc"),
]

WITHIN = [
    ("32 samples a period", lambda: _record(samples=32)),
    ("512 samples a period", lambda: _record(samples=512)),
    ("2 periods", lambda: _record(periods=2)),
    ("8 periods", lambda: _record(periods=8)),
    ("1 settling period", lambda: _record(settle=1)),
    ("8 settling periods", lambda: _record(settle=8)),
    ("grid step moved", lambda: _shifted(100, 0.9e-4)),
    ("period nearly whole", lambda: _record(step=PERIOD / (128 + 0.9e-4))),
    ("start nearly on a period", lambda: _delayed(0.9e-4)),
    ("swing low", lambda: _record(amplitude=0.9505, hd3=0)),
    ("swing high", lambda: _record(amplitude=1.0495, hd3=0)),
    ("nearly settled", lambda: _record(between=10 ** (-110.1 / 20))),
]


@pytest.mark.parametrize("case, make, message", PAST, ids=[case for case, _, _ in PAST])
def test_record_past_limit_refused(case, make, message):
    times, values = make()

    with pytest.raises(post.RecordError, match=message):
        post.check_record(times, values)


@pytest.mark.parametrize("case, make", WITHIN, ids=[case for case, _ in WITHIN])
def test_record_within_limit_taken(case, make):
    times, values = make()

    periods, samples = post.check_record(times, values)

    assert periods * samples == len(times)


# missing, short and garbled files

GARBLED = [
    ("empty", ""),
    ("one sample", " 2.0e-04  1.65e+00 \n"),
    ("text", " 2.0e-04  1.65e+00 \n 2.1e-04  volts \n"),
    ("three columns", " 2.0e-04  1.65e+00 \n 2.1e-04  1.64e+00  0 \n"),
    ("not finite", " 2.0e-04  1.65e+00 \n 2.1e-04  nan \n"),
]


def _assert_clean_failure(result, name):
    assert result.returncode != 0
    assert "hd3_dbc" not in result.stdout
    assert "Traceback" not in result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("distortion: ") and name in lines[0]


@pytest.mark.parametrize("case, text", GARBLED, ids=[case for case, _ in GARBLED])
def test_garbled_record_fails_cleanly(tmp_path, case, text):
    (tmp_path / post.RECORD).write_text(text)

    _assert_clean_failure(_run_post(tmp_path), post.RECORD)


def test_binary_record_fails_cleanly(tmp_path):
    (tmp_path / post.RECORD).write_bytes(b"\xff\xfe\x00\x81 garbage\n")

    _assert_clean_failure(_run_post(tmp_path), post.RECORD)


def test_short_record_fails_cleanly(tmp_path):
    times, values = _record()
    _write(tmp_path, times[:200], values[:200])

    _assert_clean_failure(_run_post(tmp_path), post.RECORD)


def test_missing_record_fails_cleanly(tmp_path):
    _assert_clean_failure(_run_post(tmp_path), post.RECORD)


def test_missing_run_folder_fails_cleanly():
    _assert_clean_failure(_run_post(None), "SIGNOFF_DIR")


# deck and script share the frequency, and the deck's counts sit inside the script's limits

def test_deck_counts_within_limits():
    parameters = _deck_parameters()

    assert parameters["frequency"] == post.FREQUENCY
    assert 1 <= parameters["settle_periods"] <= post.SETTLE_LIMIT
    assert post.PERIODS_LEAST <= parameters["kept_periods"] <= post.PERIODS_LIMIT
    assert post.SAMPLES_LEAST <= parameters["samples"] <= post.SAMPLES_LIMIT
    assert 2 * parameters["amplitude"] == post.SWING


@pytest.mark.parametrize("count, value, message", [
    ("kept_periods", 9, "kept_periods 2 to 8"),
    ("samples", 513, "samples must be 32 to 512"),
])
def test_deck_refuses_count_past_limit(tmp_path, count, value, message):
    if not SIZED.exists():
        pytest.fail(f"{SIZED} is missing; run make build first")
    bench_deck.build(SIZED, tmp_path)
    text = re.sub(rf"\b{count}=\d+", f"{count}={value}", BENCH.read_text(), count=1)

    code, output, figures = bench_deck.run(BENCH, tmp_path, text=text)

    assert code != 0
    assert "distortion: " in output and message in output
    assert not figures
    assert not (tmp_path / post.RECORD).exists()


# FFT against ngspice's fourier on the same settled periods, at tt

def test_fft_matches_ngspice_fourier(tmp_path):
    if not SIZED.exists():
        pytest.fail(f"{SIZED} is missing; run make build first")
    bench_deck.build(SIZED, tmp_path)

    code, output, figures = bench_deck.run(BENCH, tmp_path, "tt", 3.3, 27.0)
    assert code == 0, output[-2000:]
    result = _run_post(tmp_path)
    assert result.returncode == 0, result.stderr

    hd3 = float(re.fullmatch(r"hd3_dbc = (\S+)\n", result.stdout).group(1))
    print(f"\nhd3 {hd3:.3f} dBc, fourier {figures['hd3_fourier_dbc']:.3f} dBc")
    assert hd3 == pytest.approx(figures["hd3_fourier_dbc"], abs=AGREEMENT_DB)

    # every harmonic up to the fifth, so that a neighbour read in place of the third shows
    table = output[output.index("Fourier analysis for"):]
    magnitudes = {round(float(frequency)): float(magnitude) for _, frequency, magnitude in FOURIER_ROW.findall(table)}
    times, values = post.read_record(tmp_path / post.RECORD)
    periods, _ = post.check_record(times, values)
    fundamental = magnitudes[round(post.FREQUENCY)]
    for harmonic in (2, 3, 4, 5):
        fourier = 20 * math.log10(magnitudes[round(harmonic * post.FREQUENCY)] / fundamental)
        assert post.harmonic_dbc(values, periods, harmonic) == pytest.approx(fourier, abs=AGREEMENT_DB)
    assert fundamental == pytest.approx(1.0, rel=0.01)
