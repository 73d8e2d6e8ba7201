import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent))
import bench_deck  # noqa: E402

SIZED = "build/miller/sized.json"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("supply_offset")
    bench_deck.build(SIZED, folder)
    return folder


def _engine(row, process, vdd, temp):
    points = json.loads(Path(SIZED).read_text())["points"]
    found = [point for point in points if point["process"] == process and point["vdd"] == vdd
             and point["temp"] == temp and point["res"] == "nom"]
    assert len(found) == 1, f"sized.json has {len(found)} points at {process}, {vdd} V, {temp} C"
    return found[0]["figures"][row]


def test_supply_against_engine(built):
    # fs, 3.63 V, 125 C draws about as much as the worst point; I_diff + I_inv + 2 Ibias from the engine's tables
    code, output, figures = bench_deck.run("benches/supply.sp", built, "fs", 3.63, 125)

    assert code == 0, output[-2000:]
    print(f"\nsupply {figures['iq_ua']:.3f} uA, engine {_engine('quiescent_current', 'fs', 3.63, 125.0):.3f} uA")
    assert figures["iq_ua"] == pytest.approx(_engine("quiescent_current", "fs", 3.63, 125.0), rel=0.01)


def test_supply_off_its_operating_point_fails(built):
    text = Path("benches/supply.sp").read_text().replace("xdut vdd vss cm out out", "xdut vdd vss inp out out")
    text = text.replace("vcm cm 0 {vdd/2}", "vcm cm 0 {vdd/2}\nvinp inp 0 {vdd/2 + 0.02}")
    code, output, figures = bench_deck.run("benches/supply.sp", built, text=text)

    assert figures["iq_ua"] == 1e6
    assert figures["out_error_mv"] == pytest.approx(20, abs=1)


def test_offset_against_engine(built):
    # sf, 3.63 V, 125 C has the largest systematic offset of the 28 points
    code, output, figures = bench_deck.run("benches/offset.sp", built, "sf", 3.63, 125)

    assert code == 0, output[-2000:]
    print(f"\noffset {figures['vos_mv']:.5f} mV, engine {_engine('offset_systematic', 'sf', 3.63, 125.0):.5f} mV")
    assert figures["vos_mv"] == pytest.approx(_engine("offset_systematic", "sf", 3.63, 125.0), rel=0.02)


def test_offset_unsettled_servo_fails(built):
    # a servo gain of 0.5 leaves OUT near mid-supply only to within the offset times the op-amp's gain
    text = Path("benches/offset.sp").read_text().replace("tanh(500 *", "tanh(2.5 *")
    code, output, figures = bench_deck.run("benches/offset.sp", built, "sf", 3.63, 125, text=text)

    assert abs(figures["out_error_mv"]) > 0.1
    assert figures["vos_mv"] == 1e3
