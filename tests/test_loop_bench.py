import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent))
import bench_deck  # noqa: E402
import opamp_deck  # noqa: E402

SIZED = "build/miller/sized.json"
BENCH = "benches/loop.sp"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")
    bench_deck.build(SIZED, folder)
    return folder


def _inductor_break():
    # the same op-amp with the loop broken by 1 MH to INN and driven through 1 kF, read as -v(out)/v(inn)
    text = Path(BENCH).read_text()
    start, end = text.index("* probe:"), text.index(".control")
    text = text[:start] + "lloop out inn 1e6\ncloop inn drive 1e3\nvdrive drive 0 dc 0 ac 1\n\n" + text[end:]
    start, end = text.index("ac dec 50 1 1g"), text.index(".endc")
    return text[:start] + ("set wr_singlescale\nset wr_vecnames\nset numdgt=10\nac dec 50 1 1g\n"
                           "wrdata ac.txt v(out) v(inn)\n") + text[end:]


def test_margin_against_inductor_break(built):
    code, output, figures = bench_deck.run(BENCH, built)
    assert code == 0, output[-2000:]
    code, output, _ = bench_deck.run(BENCH, built, text=_inductor_break())
    assert code == 0, output[-2000:]

    frequency, vectors = opamp_deck.parse_ac(built / "ac.txt", ["v(out)", "v(inn)"])
    loop = -vectors["v(out)"] / vectors["v(inn)"]
    ugf, margin = opamp_deck.crossover(frequency, loop)
    gain = 20 * np.log10(abs(np.interp(10.0, frequency, loop.real) + 1j * np.interp(10.0, frequency, loop.imag)))

    print(f"\nloop probe {figures['gain_db']:.3f} dB {figures['ugf_mhz']:.4f} MHz {figures['pm_deg']:.3f} deg, "
          f"inductor {gain:.3f} dB {ugf * 1e-6:.4f} MHz {margin:.3f} deg")
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["ugf_mhz"] == pytest.approx(ugf * 1e-6, rel=0.01)
    assert figures["gain_db"] == pytest.approx(gain, abs=0.1)


def test_no_crossing_gives_no_figure(built):
    # a sweep that stops at 1 kHz never sees the loop gain fall through 1
    text = Path(BENCH).read_text().replace("ac dec 50 1 1g", "ac dec 50 1 1k")
    code, output, figures = bench_deck.run(BENCH, built, text=text)

    assert "ugf_mhz" not in figures and "pm_deg" not in figures
    assert "error" in output.lower()
