from pathlib import Path

import pytest

import bench_deck
from agatesizer import sizing

BENCH = Path("benches/rejection.sp")
SIZED = Path("build/miller/sized.json")

# The second methods agreed with the bench to 0.02 dB at tt. 1 dB catches a factor of 2 (6 dB),
# and a swapped ratio flips the sign.
TOLERANCE = 1.0  # dB

SERVO_LINE = "bservo servo 0 v = 0.2 * tanh(500 * (v(cm) - v(out)))"

HEADER = """\
.include $ROOT/build/miller/miller_opamp.params
vss vss 0 0
iref ibias vss {i_ref}
cload out vss {c_load}
"""

# closed-loop gain from VDD to OUT of the follower, which is 1/PSRR while the loop gain is large
FOLLOWER = """\
* follower: gain from VDD to OUT at 1 kHz
""" + HEADER + """\
vdd vdd 0 {vdd} ac 1
vcm cm 0 {vdd/2}
xdut vdd vss cm out out ibias miller_opamp

.control
set num_threads=1
ac lin 1 1k 1k
let gain = db(v(out))
echo supply_to_out_db = $&gain
.endc
.end
"""

# The servo stays closed in AC and holds OUT still against a common-mode input, so the
# differential input it needs is the common-mode input over CMRR. vmid carries no AC.
NULLING = """\
* nulling: differential input that cancels a common-mode input at OUT, 1 kHz
""" + HEADER + """\
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2} ac 1
vmid mid 0 {vdd/2}
xdut vdd vss inp inn out ibias miller_opamp
einp inp cm dif 0 0.5
einn inn cm dif 0 -0.5
bservo dif 0 v = 0.2 * tanh(500 * (v(mid) - v(out)))

.control
set num_threads=1
ac lin 1 1k 1k
let input = db(v(dif))
echo input_per_common_db = $&input
.endc
.end
"""


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rejection")
    try:
        bench_deck.build(SIZED, folder)
    except sizing.SizedError as error:
        pytest.fail(f"{error}, run make size first")
    return folder


def _run(folder, text, names, name=BENCH):
    code, output, figures = bench_deck.run(name, folder, text=text)
    assert code == 0, output[-2000:]
    for figure in names:
        assert figure in figures, f"{figure} not printed"
    return figures


@pytest.fixture(scope="module")
def bench(folder):
    return _run(folder, None, ("psrr_db", "cmrr_db", "out_error_mv"))


def _servo_target(offset):
    """The bench with its servo holding OUT offset V above VDD/2."""
    text = BENCH.read_text()
    if text.count(SERVO_LINE) != 1:
        pytest.fail(f"{BENCH}: expected the servo line {SERVO_LINE!r} exactly once")
    return text.replace(SERVO_LINE, SERVO_LINE.replace("v(cm) - v(out)", f"v(cm) + ({offset:g}) - v(out)"))


# figures against a second simulation at tt

def test_psrr_against_follower(folder, bench):
    closed = _run(folder, FOLLOWER, ("supply_to_out_db",), "follower.sp")["supply_to_out_db"]
    print(f"\npsrr {bench['psrr_db']:.2f} dB, follower VDD to OUT {closed:.2f} dB")

    assert bench["psrr_db"] > 0
    assert bench["psrr_db"] == pytest.approx(-closed, abs=TOLERANCE), \
        f"PSRR {bench['psrr_db']:.2f} dB, follower VDD to OUT {closed:.2f} dB"


def test_cmrr_against_nulling_servo(folder, bench):
    nulled = _run(folder, NULLING, ("input_per_common_db",), "nulling.sp")["input_per_common_db"]
    print(f"\ncmrr {bench['cmrr_db']:.2f} dB, nulling input per common-mode input {nulled:.2f} dB")

    assert bench["cmrr_db"] > 0
    assert bench["cmrr_db"] == pytest.approx(-nulled, abs=TOLERANCE), \
        f"CMRR {bench['cmrr_db']:.2f} dB, nulling input per common-mode input {nulled:.2f} dB"


def test_output_held_at_mid_supply(bench):
    assert abs(bench["out_error_mv"]) < 1


# an operating point the bench must refuse, just past its 10 mV limit and just inside it

@pytest.mark.parametrize("offset", [0.011, -0.011])
def test_output_11mv_off_prints_zero(folder, offset):
    figures = _run(folder, _servo_target(offset), ("psrr_db", "cmrr_db"))

    assert figures["psrr_db"] == 0
    assert figures["cmrr_db"] == 0


def test_output_9mv_off_is_measured(folder):
    figures = _run(folder, _servo_target(0.009), ("psrr_db", "cmrr_db"))

    assert figures["psrr_db"] > 0
    assert figures["cmrr_db"] > 0


def test_missing_params_gives_no_figure(folder):
    text = BENCH.read_text().replace("miller_opamp.params", "missing.params")
    code, _, figures = bench_deck.run(BENCH, folder, text=text)

    assert code != 0 or "psrr_db" not in figures
