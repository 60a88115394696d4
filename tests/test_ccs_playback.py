"""§10.3 CCS playback (obtrace specification, §10.3): a vector's current integrated into its own
load, timed from its reference_time, against values worked out here in closed form; and the check
on either side of §9.2's bound, for each term. The gate on a21oi_1's written libraries runs in the
main job (tests/test_main_job.py reads its rows)."""
from __future__ import annotations

import math

import pytest

from obtrace.gates import playback
from obtrace.model import CcsVector

VDD = 1.8
TH = (50.0, 20.0, 80.0)


def _const(o_edge: str, rt: float | None = 0.05) -> CcsVector:
    """0.1 mA for 0.3 ns into 0.01 pF: 10 V/ns from t = 0.1 ns."""
    sign = 1.0 if o_edge == "rise" else -1.0
    return CcsVector(index_1=0.06, index_2=0.01, reference_time=rt, times=[0.1, 0.25, 0.4],
                     currents=[sign * 0.1] * 3)


@pytest.mark.parametrize("o_edge", ["rise", "fall"])
def test_constant_current_gives_a_ramp(o_edge):
    got = playback.vector_playback(_const(o_edge), VDD, o_edge, TH)
    # rising: v = 10 (t - 0.1); falling: v = 1.8 - 10 (t - 0.1); 50% at t = 0.19 either way
    assert got["delay"] == pytest.approx(0.19 - 0.05, abs=1e-12)
    assert got["slew"] == pytest.approx(0.6 * VDD / 10, abs=1e-12)
    assert got["reference_time"] == 0.05


def test_linear_current_is_integrated_exactly():
    """i = k (t - t0), k = 1 mA/ns, C = 0.005 pF: v = k (t - t0)^2 / (2 C); a level L is crossed at
    t0 + sqrt(2 C L / k). One segment only, so a linear reading of the voltage would be off."""
    k, c, t0 = 1.0, 0.005, 0.02
    v = CcsVector(index_1=0.1, index_2=c, reference_time=0.01, times=[t0, 0.2],
                  currents=[0.0, k * (0.2 - t0)])
    got = playback.vector_playback(v, VDD, "rise", TH)
    at = {p: t0 + math.sqrt(2 * c * p / 100 * VDD / k) for p in (20, 50, 80)}
    assert got["delay"] == pytest.approx(at[50] - 0.01, rel=1e-9)
    assert got["slew"] == pytest.approx(at[80] - at[20], rel=1e-9)


def test_reference_time_absent_is_timed_from_zero_and_said():
    got = playback.vector_playback(_const("rise", rt=None), VDD, "rise", TH)
    assert got["delay"] == pytest.approx(0.19, abs=1e-12)
    assert "absent" in got["reference_time"]


def test_swapped_edge_never_crosses_and_fails():
    """A rising vector read as a falling one starts at VDD and climbs: no threshold is crossed,
    and the check fails with no number to show (it can't be timed)."""
    got = playback.vector_playback(_const("rise"), VDD, "fall", TH)
    assert got["delay"] is None and got["slew"] is None
    c = playback.playback_check("x", got["delay"], 0.14)
    assert not c.passed and c.gate == "10.3" and math.isinf(c.value)


def test_too_little_charge_never_reaches_the_upper_threshold():
    v = CcsVector(index_1=0.06, index_2=0.01, reference_time=0.0, times=[0.1, 0.2], currents=[0.1, 0.1])
    got = playback.vector_playback(v, VDD, "rise", TH)     # reaches 1.0 V: 50% yes, 80% no
    assert got["delay"] == pytest.approx(0.19) and got["slew"] is None


@pytest.mark.parametrize("direct, off, fails", [
    (0.1, 1.001 * 0.005, True), (0.1, -1.001 * 0.005, True),       # relative term (5% of 100 ps)
    (0.1, 0.999 * 0.005, False), (0.1, -0.999 * 0.005, False),
    (0.02, 1.001 * 0.002, True), (0.02, -1.001 * 0.002, True),     # absolute term (2 ps)
    (0.02, 0.999 * 0.002, False), (0.02, -0.999 * 0.002, False)])
def test_playback_check_either_side_of_the_bound(direct, off, fails):
    c = playback.playback_check("v", direct + off, direct)
    assert c.gate == "10.3" and c.passed is (not fails)
    assert c.detail["model_ns"] == direct + off and c.detail["direct_ns"] == direct


def test_garbled_vector_is_named():
    v = CcsVector(index_1=0.06, index_2=0.01, reference_time=0.0, times=[0.2, 0.1], currents=[0.1, 0.1])
    with pytest.raises(playback.GateError, match="slew 0.06, load 0.01"):
        playback.vector_playback(v, VDD, "rise", TH)
    v = CcsVector(index_1=0.06, index_2=0.0, reference_time=0.0, times=[0.1, 0.2], currents=[0.1, 0.1])
    with pytest.raises(playback.GateError):
        playback.vector_playback(v, VDD, "rise", TH)
