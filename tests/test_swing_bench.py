import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent))
import bench_deck  # noqa: E402
import opamp_deck  # noqa: E402

SIZED = "build/miller/sized.json"
BENCH = "benches/swing.sp"
POINT = ("ss", 2.97, 125.0)  # the narrowest window of the 28 points
PASSIVES = "high"  # the ss corner's resistors and capacitors
SPAN = 1.5e-3  # V of differential input each side of the offset
STEP = 0.5e-6  # V


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("swing")
    bench_deck.build(SIZED, folder)
    return folder


def _transfer(offset):
    # the open loop swept directly: no servo, the differential input stepped across the offset
    text = Path(BENCH).read_text()
    start, end = text.index("vtarget target"), text.index(".control")
    text = text[:start] + "vdif dif 0 dc 0\n\n" + text[end:]
    start, end = text.index("option reltol"), text.index(".endc")
    return text[:start] + (f"option reltol=1e-7 vntol=1e-13 abstol=1e-16\n"
                           f"dc vdif {offset - SPAN:.9g} {offset + SPAN:.9g} {STEP:.9g}\n"
                           "set wr_singlescale\nset numdgt=12\nwrdata transfer.txt v(out)\n") + text[end:]


def _start_at(text, volts):
    """The bench with Rc's far end X started at volts, which puts gmin stepping in Rc's false solution past 25 V."""
    line = next(line for line in text.splitlines() if line.startswith(".nodeset"))
    return text.replace(line, f"{line} v(xdut.x)={volts:g}")


def _servo_shift(text, volts):
    """The bench with the servo aiming volts above the target that the operating-point check reads."""
    servo = "bservo servo 0 v = 0.5 * tanh(200 * (v(target) - v(out)))"
    assert servo in text
    return text.replace(servo, f"bservo servo 0 v = 0.5 * tanh(200 * (v(target) + {volts:g} - v(out)))")


def window(inputs, outputs, vdd):
    """The window bench's edge search on a DC transfer, cut to centre on the point nearest mid-supply."""
    centres, gains = opamp_deck.window_gains(outputs, inputs)
    middle = int(np.argmin(abs(centres - vdd / 2)))
    reach = min(middle, len(centres) - 1 - middle)
    return opamp_deck.gain_window(centres[middle - reach:middle + reach + 1],
                                  gains[middle - reach:middle + reach + 1], vdd)


def test_swing_against_dc_transfer(built):
    process, vdd, temp = POINT
    code, output, figures = bench_deck.run(BENCH, built, process, vdd, temp)
    assert code == 0, output[-2000:]
    code, output, offset = bench_deck.run("benches/offset.sp", built, process, vdd, temp)
    assert code == 0, output[-2000:]

    code, output, _ = bench_deck.run(BENCH, built, process, vdd, temp, text=_transfer(offset["vos_mv"] * 1e-3))
    assert code == 0, output[-2000:]
    data = np.loadtxt(built / "transfer.txt")
    low, high = window(data[:, 0], data[:, 1], vdd)
    print(f"\nswing bench {figures['swing_low_v']:.4f} to {figures['swing_high_v']:.4f} V, "
          f"transfer {low:.4f} to {high:.4f} V")

    assert figures["swing_low_v"] == pytest.approx(low, abs=0.005)
    assert figures["swing_high_v"] == pytest.approx(high, abs=0.005)
    assert figures["swing_vpp"] == pytest.approx(high - low, abs=0.005)


@pytest.mark.parametrize("change", [("let rail = 0.05", "let rail = 1.2"),
                                    ("let targets_limit = 200", "let targets_limit = 20")])
def test_no_window_prints_zero(built, change):
    text = Path(BENCH).read_text().replace(*change)
    code, output, figures = bench_deck.run(BENCH, built, text=text)

    assert figures["swing_vpp"] == 0
    assert "swing_low_v" not in figures


@pytest.fixture(scope="module")
def plain(built):
    process, vdd, temp = POINT
    code, output, figures = bench_deck.run(BENCH, built, process, vdd, temp, passives=PASSIVES)
    assert code == 0, output[-2000:]
    return figures


@pytest.mark.xfail(strict=False, reason="listed miss: on the default design gmin stepping does not reach the false solution of X from the test start")
def test_false_start_is_solved_again(built, plain):
    # every target's first start lands in Rc's false solution, with OUT at a rail and a gain near zero
    process, vdd, temp = POINT
    text = _start_at(Path(BENCH).read_text(), -30)
    code, output, figures = bench_deck.run(BENCH, built, process, vdd, temp, text=text, passives=PASSIVES)

    assert code == 0, output[-2000:]
    assert "swing: start 0 at" in output
    assert "swing: start 1 at" not in output
    assert figures["swing_low_v"] == pytest.approx(plain["swing_low_v"], abs=1e-4)
    assert figures["swing_high_v"] == pytest.approx(plain["swing_high_v"], abs=1e-4)


@pytest.mark.xfail(strict=False, reason="listed miss: on the default design gmin stepping does not reach the false solution of X from the test start")
def test_unsolved_target_prints_no_window(built):
    # a start far out in the false solution defeats all three starts at the middle
    process, vdd, temp = POINT
    text = _start_at(Path(BENCH).read_text(), -1e6)
    code, output, figures = bench_deck.run(BENCH, built, process, vdd, temp, text=text, passives=PASSIVES)

    assert "swing: start 2 at" in output
    assert f"no operating point holds OUT at {vdd / 2:g} V after 3 starts" in output
    assert figures["swing_vpp"] == 0
    assert "swing_low_v" not in figures and "middle_gain" not in figures


@pytest.mark.parametrize("shift, solved", [(0.95e-3, True), (1.05e-3, False)])
def test_held_output_limit(built, plain, shift, solved):
    process, vdd, temp = POINT
    text = _servo_shift(Path(BENCH).read_text(), shift)
    code, output, figures = bench_deck.run(BENCH, built, process, vdd, temp, text=text, passives=PASSIVES)

    if solved:
        assert "swing: start" not in output
        assert figures["swing_vpp"] == pytest.approx(plain["swing_vpp"], abs=1e-3)
    else:
        assert "no operating point holds OUT" in output
        assert figures["swing_vpp"] == 0
