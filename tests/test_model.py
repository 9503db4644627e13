import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.__main__ import Schedule  # noqa: E402
from model.characterise import CharacterisationError, capacitors, phase_sources  # noqa: E402

UNIT = 0.5e-12


def core(units=None, extra=()):
    """A drawn core reduced to its capacitors, with round parasitics."""
    counts = {("vg2", "ramp"): 2, ("cs", "ramp"): 46, ("cfa", "cfb"): 4, ("vg1", "vc"): 26}
    counts.update(units or {})
    lines = [".subckt ramp_core vdda vssa vg2 a2g ramp a1out vc vg1 a1n"]
    for (one, other), count in counts.items():
        lines += [f"X{one}{other}{index} {one} {other} cap_cmim l=18.2u w=18.2u" for index in range(count)]
    lines += ["Xdummy vssa vssa cap_cmim l=18.2u w=18.2u",
              "C1 vg2 ramp 5f", "C2 a2g ramp 1f", "C3 vg2 cs 2f", "C4 cs ramp 200f", "C5 cfa cfb 6f",
              "C6 vg1 vc 50f", "C7 a1out vg1 1f", "C8 ramp vg1 0.5f", "C9 ramp a1n 0.5f", "C10 vg1 vssa 30f",
              *extra, ".ends ramp_core"]
    return "\n".join(lines) + "\n"


def test_capacitors_add_units_and_parasitics():
    caps = capacitors(core(), UNIT)
    # fast: cs is tied to the ramp, so vg2 to cs adds; a2g is vg2
    assert caps.c3_fast == pytest.approx(2 * UNIT + 5e-15 + 1e-15 + 2e-15)
    # slow: cs is tied to vg2, so cs to ramp adds
    assert caps.c3_slow == pytest.approx(48 * UNIT + 5e-15 + 1e-15 + 200e-15)
    assert caps.cf == pytest.approx(4 * UNIT + 6e-15)
    assert caps.c2 == pytest.approx(26 * UNIT + 50e-15 + 1e-15)
    assert caps.ramp_to_summing == pytest.approx(1e-15)


def test_capacitors_refuse_a_wrong_count_or_size():
    with pytest.raises(CharacterisationError, match="expected 4 MIM units"):
        capacitors(core({("cfa", "cfb"): 3}), UNIT)
    with pytest.raises(CharacterisationError, match="not a 18.2u unit"):
        capacitors(core(extra=["Xodd vg1 vc cap_cmim l=10u w=10u"]), UNIT)
    with pytest.raises(CharacterisationError, match="no subcircuit ramp_core"):
        capacitors(core().replace("ramp_core", "other"), UNIT)
    with pytest.raises(CharacterisationError, match="cannot read"):
        capacitors(core(extra=["C99 vg1 vc 5q"]), UNIT)


def test_schedule_periods_follow_the_sequencer():
    fast = Schedule(0, 2.3, 1.0)
    fast.run(3)
    # rst_n rises at 2 us; the first fast ramp starts at 2.425 us, as in the transistor benches
    assert fast.starts == [2425.0, 4425.0, 6425.0, 8425.0]
    slow = Schedule(1, 2.3, 1.0)
    slow.run(1)
    assert slow.starts == [5925.0, 45925.0]


def test_schedule_step_lands_at_the_reset():
    schedule = Schedule(0, 2.3, 1.0)
    schedule.run(2)
    schedule.step(2.0, 0.9)
    schedule.run(1)
    # reset of period 2 starts at clock 34 of the period
    assert (4425.0 + 34 * 50, 2.3, 1.0, 0) in schedule.rows
    assert (4425.0 + 34 * 50 + 1, 2.0, 0.9, 0) in schedule.rows


def test_schedule_range_change_before_the_reset_that_takes_it():
    schedule = Schedule(0, 2.3, 1.0)
    schedule.run(2)
    schedule.run(1, range_=1)
    times = [time for time, _, _, range_ in schedule.rows if range_ == 1]
    # just after the steering edge of the last fast period, ahead of the sampling at clock 34
    assert times[0] == pytest.approx(4425.0 + 30 * 50 + 10 + 1)
    assert schedule.starts[-1] == 6425.0 + 800 * 50


def test_phase_sources_keep_non_overlap():
    text = phase_sources(2, 1, 1e-6, 3.3)
    assert "vxfer xfer 0 pwl(" in text and "vxfer_b xfer_b 0 pwl(" in text
    xfer = [word for word in text.splitlines() if word.startswith("vxfer ")][0]
    samp_top = [word for word in text.splitlines() if word.startswith("vsamp_top ")][0]
    # xfer rises half a clock after samp_top falls
    assert "2575.000n 0 2576.000n 3.3" in xfer
    assert "2550.000n 3.3 2551.000n 0" in samp_top
