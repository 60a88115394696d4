"""How long and how finely a transient runs: the step rule and the stop time of every deck.

ngspice with no maximum step crosses a switching edge in a few steps and misses it by hundreds of
ps (measured, ngspice 45), so every transient gets a maximum step. A fixed 1 ps step over a settle
tail of 2 ns plus 100 ns/pF was the first scheme (the fixed-step scheme of d271ea7); the scaled scheme takes the maximum step from
the two time scales of the point and stops once the output has surely settled:

    tmax = max(step_min, min(input slew, expected output transition) / per_time_scale)
    stop = min(settle rule, ramp end + expected delay + stop_transitions x expected transition
               + stop_margin)

The expected delay and transition come from the project's own runs, never from a shipped table
(obtrace specification §2.3): for the characterisation decks, a pilot run of each arc edge at the
four corners of its grid (Estimate); for the gates' direct decks, the candidate model under test.
Every point is still checked for a settled output after the run (char.decks), so a stop too early
is an error, not a value. tests/test_stepping.py compares the scaled scheme with runs at 0.1 ps.
"""
from __future__ import annotations

import os
from dataclasses import dataclass

import numpy as np

from ..settings import settings


@dataclass(frozen=True)
class Scheme:
    """The settings that decide a characterisation deck's cost, but not what it measures."""

    step: str                  # "scaled" (the rule above) or "fixed" (tmax = step_min)
    stop: str                  # "expected" (the rule above) or "settle" (the settle rule alone)
    reset: bool                # reset the circuit before each point (the first decks did)
    points_per_deck: int       # arc edges packed into one process up to this many points; 0: one
                               # arc edge a process
    sweep: str = "full"        # "full" or "reduced" (char.characterise)
    fixed_ps: float | None = None   # the fixed rule's step, ps (None: [char] tstep_ps)
    ramp_runs: bool = False    # a second, short transient over the input ramp where the first
                               # resolves the ramp in fewer than per_time_scale steps (ramp_step)


def scheme() -> Scheme:
    """The scheme runs use: the main job's (project.toml [char]), or the fixed-step scheme where
    OBTRACE_SCHEME is "fixed" (the benchmark's side-by-side run, obtrace.bench)."""
    which = os.environ.get("OBTRACE_SCHEME", "")
    if which == "fixed":
        return FIXED
    if which:
        raise ValueError(f"OBTRACE_SCHEME is {which!r}: fixed, or unset for project.toml [char]")
    c = settings()["char"]
    return Scheme(step=str(c["step_rule"]), stop=str(c["stop_rule"]), reset=False,
                  points_per_deck=int(c["points_per_deck"]), sweep=str(c["sweep"]),
                  ramp_runs=bool(c["ramp_runs"]))


# The fixed-step scheme (d271ea7), kept for the benchmark's side-by-side run (obtrace.bench).
FIXED = Scheme(step="fixed", stop="settle", reset=True, points_per_deck=0)

# The reference of tests/test_stepping.py: a 0.1 ps step and maximum step to the settle rule's stop.
REFERENCE = Scheme(step="fixed", stop="settle", reset=False, points_per_deck=0, fixed_ps=0.1)


def _c() -> dict:
    return settings()["char"]


def step_min() -> float:
    """The smallest maximum step, s."""
    return float(_c()["tstep_ps"]) * 1e-12


def settle_stop(t_ramp_end: float, load_f: float) -> float:
    """The settle rule: the ramp's end plus settle_ns plus settle_ns_per_pf times the load."""
    c = _c()
    return t_ramp_end + (float(c["settle_ns"]) + float(c["settle_ns_per_pf"]) * load_f * 1e12) * 1e-9


def max_step(sch: Scheme, slew_s: float, transition_s: float | None) -> float:
    """tmax of one transient (s). transition_s may be None only for the fixed rule."""
    if sch.step == "fixed":
        return sch.fixed_ps * 1e-12 if sch.fixed_ps else step_min()
    if sch.step != "scaled":
        raise ValueError(f"unknown step rule {sch.step!r}")
    if transition_s is None or not transition_s > 0 or not slew_s > 0:
        raise ValueError(f"the scaled step rule needs a positive input slew and expected "
                         f"transition (got {slew_s!r}, {transition_s!r})")
    return max(step_min(), min(slew_s, transition_s) / float(_c()["per_time_scale"]))


def stop_time(sch: Scheme, t_ramp_end: float, load_f: float, delay_s: float | None,
              transition_s: float | None) -> float:
    """tstop of one transient (s): never later than the settle rule."""
    settle = settle_stop(t_ramp_end, load_f)
    if sch.stop == "settle":
        return settle
    if sch.stop != "expected":
        raise ValueError(f"unknown stop rule {sch.stop!r}")
    if delay_s is None or transition_s is None or not transition_s > 0:
        raise ValueError("the expected stop rule needs an expected delay and transition")
    c = _c()
    early = (t_ramp_end + max(delay_s, 0.0) + float(c["stop_transitions"]) * transition_s
             + float(c["stop_margin_ps"]) * 1e-12)
    return min(settle, early)


def ramp_run(sch: Scheme, t_ramp_end: float, tramp_s: float, tmax_s: float,
             delay_s: float | None, transition_s: float | None) -> tuple[float, float] | None:
    """(step, stop) of the ramp run of a point whose transient took tmax_s, or None: a ramp run,
    with the step tramp_s / ramp_per_time_scale, is made where that step is below tmax_s and the
    scheme has ramp runs.

    The receiver capacitances integrate the input pin's current over the ramp (§6.1), and a fast
    input's output starts to move during it. With the step at its 1 ps floor, a 17 ps ramp (the
    smallest slew of the grid) is resolved in 17 steps: the integrals came out 0.3 to 0.7% off a
    run at 0.1 ps, in the fixed-step scheme and in the scaled one alike (tests/test_stepping.py,
    2026-12-17). The ramp run repeats the point with the fine step up to the ramp's end plus the
    expected delay and two expected transitions, at most [char] ramp_run_steps fine steps past
    the ramp's end; its samples stand for the transient's up to there (the circuit is the same
    up to that time)."""
    if not sch.ramp_runs:
        return None
    fine = tramp_s / float(_c()["ramp_per_time_scale"])
    if fine >= tmax_s:
        return None
    if delay_s is None or transition_s is None:
        raise ValueError("a ramp run needs the expected delay and transition")
    after = min(max(delay_s, 0.0) + 2 * transition_s, float(_c()["ramp_run_steps"]) * fine)
    return fine, t_ramp_end + after


@dataclass
class Estimate:
    """Expected delay and transition of one arc edge over its grid, bilinear between the values
    a pilot run measured at the grid's four corners (slew and load, in the reference Liberty's
    units; delay and transition in s). The step rule takes the transition divided by
    `under` (a transition rarely lies further below the corners' plane than that), the stop
    rule the delay and the transition as estimated; the settled-output check after each run
    catches a stop too early."""

    slews: tuple[float, float]
    loads: tuple[float, float]
    delay: np.ndarray          # 2x2: [slew lo/hi][load lo/hi]
    transition: np.ndarray

    def _at(self, table: np.ndarray, slew: float, load: float) -> float:
        fx = (slew - self.slews[0]) / (self.slews[1] - self.slews[0])
        fy = (load - self.loads[0]) / (self.loads[1] - self.loads[0])
        fx, fy = min(max(fx, 0.0), 1.0), min(max(fy, 0.0), 1.0)
        return float((1 - fx) * (1 - fy) * table[0, 0] + fx * (1 - fy) * table[1, 0]
                     + (1 - fx) * fy * table[0, 1] + fx * fy * table[1, 1])

    def delay_at(self, slew: float, load: float) -> float:
        return self._at(self.delay, slew, load)

    def transition_at(self, slew: float, load: float) -> float:
        return self._at(self.transition, slew, load)

    def step_transition_at(self, slew: float, load: float) -> float:
        return self.transition_at(slew, load) / float(_c()["estimate_under"])

    def to_json(self) -> dict:
        return {"slews": list(self.slews), "loads": list(self.loads),
                "delay": self.delay.tolist(), "transition": self.transition.tolist()}
