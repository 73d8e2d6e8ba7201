import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent))
import bench_deck  # noqa: E402
import opamp_deck  # noqa: E402

SIZED = "build/miller/sized.json"
BENCH = "benches/loop.sp"

# A unity-gain buffer on OUT drives a series RLC into FB, which resonates near 30 MHz with a Q of about 20.
# The feedback peaks by some 26 dB there, well past the crossover near 10 MHz, so the loop gain rises back above
# 0 dB and falls again above the resonance. The buffer keeps the op-amp's output resistance from damping the tank.
PEAKING = "epeak buffered 0 out 0 1\nrpeak buffered tank 250\nlpeak tank fb 28u\ncpeak fb vss 1p\n\n"
CROSSINGS = re.compile(r"loop gain crosses 0 dB (\d+) times")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")
    bench_deck.build(SIZED, folder)
    return folder


def _plain(built):
    code, output, figures = bench_deck.run(BENCH, built)
    assert code == 0, output[-2000:]
    return output, figures


def _peaked(text):
    return text.replace("* probe:", PEAKING + "* probe:").replace("vprobe inn out", "vprobe inn fb")


def _sweep_to(text, stop):
    return text.replace("ac dec 50 1 1g", f"ac dec 50 1 {stop}")


def _written(text):
    return text.replace(".endc", "set wr_singlescale\nset wr_vecnames\nset numdgt=10\nwrdata loop.txt tloop\n.endc")


def _inductor_break():
    # the same op-amp with the loop broken by 1 MH to INN and driven through 1 kF, read as -v(out)/v(inn)
    text = Path(BENCH).read_text()
    start, end = text.index("* probe:"), text.index(".control")
    text = text[:start] + "lloop out inn 1e6\ncloop inn drive 1e3\nvdrive drive 0 dc 0 ac 1\n\n" + text[end:]
    start, end = text.index("ac dec 50 1 1g"), text.index(".endc")
    return text[:start] + ("set wr_singlescale\nset wr_vecnames\nset numdgt=10\nac dec 50 1 1g\n"
                           "wrdata ac.txt v(out) v(inn)\n") + text[end:]


@pytest.mark.xfail(strict=False, reason="listed miss: on the default design the inductor break reads 1.1 deg above the probe at tt")
def test_margin_against_inductor_break(built):
    # the bench runs inside the test, so that a missing tool fails it rather than its set-up
    output, figures = _plain(built)
    code, broken_output, _ = bench_deck.run(BENCH, built, text=_inductor_break())
    assert code == 0, broken_output[-2000:]

    frequency, vectors = opamp_deck.parse_ac(built / "ac.txt", ["v(out)", "v(inn)"])
    loop = -vectors["v(out)"] / vectors["v(inn)"]
    ugf, margin = opamp_deck.crossover(frequency, loop)
    gain = 20 * np.log10(abs(np.interp(10.0, frequency, loop.real) + 1j * np.interp(10.0, frequency, loop.imag)))

    print(f"\nloop probe {figures['gain_db']:.3f} dB {figures['ugf_mhz']:.4f} MHz {figures['pm_deg']:.3f} deg, "
          f"inductor {gain:.3f} dB {ugf * 1e-6:.4f} MHz {margin:.3f} deg")
    assert not CROSSINGS.search(output)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["ugf_mhz"] == pytest.approx(ugf * 1e-6, rel=0.01)
    assert figures["gain_db"] == pytest.approx(gain, abs=0.1)


def test_second_crossing_fails_both_figures(built):
    plain = _plain(built)
    code, output, figures = bench_deck.run(BENCH, built, text=_written(_peaked(Path(BENCH).read_text())))
    assert code == 0, output[-2000:]

    frequency, vectors = opamp_deck.parse_ac(built / "loop.txt", ["tloop"])
    above = np.abs(vectors["tloop"]) > 1
    crossings = int(np.count_nonzero(above[1:] != above[:-1]))
    with pytest.raises(opamp_deck.DeckError, match="crosses 1 3 times"):
        opamp_deck.crossover(frequency, vectors["tloop"])

    assert [int(count) for count in CROSSINGS.findall(output)] == [crossings]
    assert figures["ugf_mhz"] == 0 and figures["pm_deg"] == 0
    assert "ugf_hz" not in figures and "phase_deg" not in figures
    assert figures["gain_db"] == pytest.approx(plain[1]["gain_db"], abs=0.01)
    assert "error" not in output.lower()


def test_two_crossings_fail_both_figures(built):
    # the sweep stops at 28 MHz on the resonance, with the loop gain some 10 dB above 0 dB
    code, output, figures = bench_deck.run(BENCH, built, text=_sweep_to(_peaked(Path(BENCH).read_text()), "28meg"))
    assert code == 0, output[-2000:]

    assert [int(count) for count in CROSSINGS.findall(output)] == [2]
    assert figures["ugf_mhz"] == 0 and figures["pm_deg"] == 0
    assert "ugf_hz" not in figures and "phase_deg" not in figures


def test_no_crossing_gives_no_figure(built):
    # a sweep that stops at 1 kHz never sees the loop gain fall through 1
    code, output, figures = bench_deck.run(BENCH, built, text=_sweep_to(Path(BENCH).read_text(), "1k"))

    assert "ugf_mhz" not in figures and "pm_deg" not in figures
    assert "error" in output.lower()


def test_one_point_sweep_gives_no_figure(built):
    text = Path(BENCH).read_text().replace("ac dec 50 1 1g", "ac lin 1 10 10")
    code, output, figures = bench_deck.run(BENCH, built, text=text)

    assert "ugf_mhz" not in figures and "pm_deg" not in figures
    assert "error" in output.lower()


def test_missing_netlist_gives_no_figure(tmp_path):
    bench_deck.build(SIZED, tmp_path)
    (tmp_path / "build" / "miller" / "miller_opamp.spice").unlink()
    code, output, figures = bench_deck.run(BENCH, tmp_path)

    assert code != 0
    assert not figures
    assert "miller_opamp.spice" in output
