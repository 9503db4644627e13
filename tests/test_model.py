import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.__main__ import (AZ_EVERY, AZ_FIRST, FALLING_STEP, QUIET, RISING_STEP, ModelError, Schedule,  # noqa: E402
                            after_step, agreement_schedule, drift_schedule, errors_mv, inl_window, model_inl,
                            segments_of, span_steps)
from measure.errors import MeasureError  # noqa: E402
from model.characterise import (PLATE_LEVELS, PLATE_PERIODS, PLATE_SETTLING, PLATE_SWING, RISES,  # noqa: E402
                                CharacterisationError, Capacitors, Parameters, Table, capacitors, flat_elements,
                                header_of_run, input_table, integrator_lag, level_table, plate_schedule,
                                read_parameters, switch_steps)

UNIT = 0.5e-12


def macro(units=None, extra=()):
    """An extracted analog macro reduced to its capacitors, with round parasitics."""
    counts = {("vg2", "ramp"): 2, ("cs", "ramp"): 46, ("cfa", "cfb"): 4, ("vg1", "vc"): 28, ("vg1", "a1n"): 8}
    counts.update(units or {})
    lines = [".subckt ramp_analog vdda vssa vg2 a2g ramp a1amp a1out vc vg1 a1n"]
    for (one, other), count in counts.items():
        lines += [f"X{one}{other}{index} {one} {other} cap_cmim l=18.2u w=18.2u" for index in range(count)]
    lines += ["Xdummy vssa vssa cap_cmim l=18.2u w=18.2u",
              "C1 vg2 ramp 5f", "C2 a2g ramp 1f", "C3 vg2 cs 2f", "C4 cs ramp 200f", "C5 cfa cfb 6f",
              "C6 vg1 vc 50f", "C7 a1out vg1 1f", "C8 ramp vg1 0.5f", "C9 ramp a1n 0.7f", "C10 vg1 vssa 30f",
              "C11 a1n vg1 20f", "C12 cs vg1 0.3f", "C13 cs a1n 0.4f", *extra, ".ends ramp_analog"]
    return "\n".join(lines) + "\n"


def parameters(**changes):
    """Round parameters: C1 4 pF, C2 12 pF, Cp 0.4 pF, straight current tables (the mirror's at
    0.98 of the slope source's) and flat a2 inputs."""
    caps = Capacitors(UNIT, 1e-12, 24e-12, 2e-12, 12e-12, 4e-12, 1e-15, 2e-15, 0.5e-15, 0.25e-15)
    vc = np.linspace(2.0, 3.0, 51)
    levels = np.array([2.0, 2.15, 2.3, 2.45])
    slope = Table(levels, vc, np.array([2.2e-6 - 1e-6 * (vc - 1.5) + 1e-8 * index for index in range(4)]))
    drop = np.linspace(0.0, 1.5, 151)
    a2_input = Table(levels, drop, np.full((4, 151), 2.5e-4) + 1e-4 * drop)
    low_levels = np.array([0.9, 1.0, 1.1, 1.2])
    mirror = Table(low_levels, vc, 0.98 * slope.y)
    a2_input_rising = Table(low_levels, RISES, np.full((4, len(RISES)), -5e-4) - 2e-4 * RISES)
    values = dict(corner="tt", vdd=3.3, capacitors=caps, summing_parasitic=0.4e-12, a2_offset=2.5e-4,
                  lag_fast=8e-9, lag_slow=-1e-9, vc_preset=2.4, vc_switch_step=-1.2e-4, vc_az_step=-1.7e-4,
                  slope=slope, a2_input=a2_input, a2_offset_rising=-5.5e-4, lag_fast_rising=16e-9,
                  lag_slow_rising=17e-9, vc_switch_step_rising=-0.9e-4, vc_az_step_rising=-1.6e-4,
                  mirror=mirror, a2_input_rising=a2_input_rising,
                  plate_residual=Table(np.array([1.0]), levels, np.array([[0.07, 0.065, 0.06, 0.055]])))
    values.update(changes)
    return Parameters(**values)


# capacitors from the analog macro's netlist

def test_capacitors_add_units_and_parasitics():
    caps = capacitors(macro(), UNIT)
    # fast: cs is tied to the ramp, so vg2 to cs adds; a2g is vg2
    assert caps.c3_fast == pytest.approx(2 * UNIT + 5e-15 + 1e-15 + 2e-15)
    # slow: cs is tied to vg2, so cs to ramp adds
    assert caps.c3_slow == pytest.approx(48 * UNIT + 5e-15 + 1e-15 + 200e-15)
    assert caps.cf == pytest.approx(4 * UNIT + 6e-15)
    assert caps.c2 == pytest.approx(28 * UNIT + 50e-15 + 1e-15)
    assert caps.c1 == pytest.approx(8 * UNIT + 20e-15)
    assert (caps.ramp_vg1, caps.ramp_a1n) == (pytest.approx(0.5e-15), pytest.approx(0.7e-15))
    assert (caps.cs_vg1, caps.cs_a1n) == (pytest.approx(0.3e-15), pytest.approx(0.4e-15))


def test_capacitors_refuse_a_wrong_count_or_size():
    with pytest.raises(CharacterisationError, match="expected 4 MIM units"):
        capacitors(macro({("cfa", "cfb"): 3}), UNIT)
    with pytest.raises(CharacterisationError, match="expected 8 MIM units between a1n and vg1"):
        capacitors(macro({("vg1", "a1n"): 7}), UNIT)
    with pytest.raises(CharacterisationError, match="not a 18.2u unit"):
        capacitors(macro(extra=["Xodd vg1 vc cap_cmim l=10u w=10u"]), UNIT)
    with pytest.raises(CharacterisationError, match="not a 18.2u unit"):
        capacitors(macro(extra=["Xodd a1amp vg1 cap_cmim l=10u w=10u"]), UNIT)
    with pytest.raises(CharacterisationError, match="no subcircuit ramp_analog"):
        capacitors(macro().replace("ramp_analog", "other"), UNIT)
    with pytest.raises(CharacterisationError, match="cannot read"):
        capacitors(macro(extra=["C99 vg1 vc 5q"]), UNIT)



def schematic(extra=()):
    """The same capacitors as a schematic: units in nested subcircuits, a1 with its own Miller
    capacitor and inner net, comments and continuation lines."""
    return "\n".join([
        ".subckt pair a b",
        "* two units and a wire to an inner net",
        "xu0 a b cap_cmim w=18.2u l=18.2u $ unit",
        "xu1 a b cap_cmim",
        "+ w=18.2u l=18.2u",
        "cw a inner 1f",
        ".ends pair",
        ".subckt quad a b",
        "xp0 a b pair",
        "xp1 b a pair",
        ".ends quad",
        ".subckt amp inp inn out",
        "xcc z out cap_cmim w=44.7u l=44.7u $ miller, not a unit",
        "cz z inn 3f",
        "cout out inp 2f",
        ".ends amp",
        ".subckt ramp_analog vdda vssa vg2 a2g ramp a1amp a1out vc vg1 a1n",
        "+ cs cfa cfb",
        "xfast vg2 ramp pair",
        *[f"xslow{index} cs ramp pair" for index in range(23)],
        "xcf cfa cfb quad",
        *[f"xc2_{index} vc vg1 pair" for index in range(14)],
        "xc1a vg1 a1n quad",
        "xc1b a1n vg1 quad",
        "xa1 vg1 a1n a1amp amp",
        "c1 a2g ramp 1f",
        *extra,
        ".ends ramp_analog",
    ]) + "\n"


def test_capacitors_of_a_schematic_follow_its_hierarchy():
    caps = capacitors(schematic(), UNIT)
    assert caps.c3_fast == pytest.approx(2 * UNIT + 1e-15)
    assert caps.c3_slow == pytest.approx(48 * UNIT + 1e-15)
    assert caps.cf == pytest.approx(4 * UNIT)
    # a1's output pin is vc one level up; its miller capacitor and inner net add nothing
    assert caps.c2 == pytest.approx(28 * UNIT + 2e-15)
    assert caps.c1 == pytest.approx(8 * UNIT)
    assert caps.ramp_vg1 == caps.ramp_a1n == caps.cs_vg1 == caps.cs_a1n == 0


def test_flat_elements_name_inner_nets_as_the_extraction():
    elements = {words[0]: words for words in flat_elements(schematic(), "ramp_analog")}
    assert elements["xcf_xp1_cw"][1:4] == ["cfb", "xcf_xp1_inner", "1f"]
    assert elements["xcf_xp1_xu1"][1:4] == ["cfb", "cfa", "cap_cmim"]
    assert elements["xa1_xcc"][1:3] == ["xa1_z", "a1amp"]
    assert elements["xa1_cz"][1:3] == ["xa1_z", "a1n"]
    assert elements["c1"][1:3] == ["a2g", "ramp"]


def test_flat_elements_refuse_a_wrong_instance():
    with pytest.raises(CharacterisationError, match="gives 2 nets to amp, which has 3 ports"):
        capacitors(schematic(["xbad vg1 a1n amp"]), UNIT)
    with pytest.raises(CharacterisationError, match="expected 46 MIM units between cs and ramp, found 44"):
        capacitors(schematic().replace("xslow22 cs ramp pair", "xslow22 cs vssa pair"), UNIT)
    with pytest.raises(CharacterisationError, match="continuation line"):
        capacitors("+ vg2 ramp\n" + schematic(), UNIT)

# the loop's weights

def test_coupling_weighs_a1n_by_the_summing_node():
    params = parameters()
    # slow: 1 fF on vg1 over C2, 2 fF on a1n times (4 + 12 + 0.4)/(4 x 12) pF
    assert params.coupling(True) == pytest.approx(1e-15 / 12e-12 + 2e-15 * 16.4e-12 / 48e-24)
    # fast: cs adds its own 0.5 and 0.25 fF
    assert params.coupling(False) == pytest.approx(1.5e-15 / 12e-12 + 2.25e-15 * 16.4e-12 / 48e-24)
    # the same charge on a1n moves vc 4.1 times as far as on vg1
    swapped = parameters(capacitors=Capacitors(UNIT, 1e-12, 24e-12, 2e-12, 12e-12, 4e-12, 2e-15, 1e-15, 0, 0))
    assert params.coupling(True) / swapped.coupling(True) == pytest.approx((1 + 2 * 4.1) / (2 + 4.1))


def test_switch_steps_from_vc_of_four_periods():
    # ordinary step -120 uV, the auto-zero after period 2 a further -170 uV
    level = {"vc_1": 2.4, "vc_2": 2.39988, "vc_3": 2.39959, "vc_4": 2.39947}
    step, az = switch_steps(level)
    assert step == pytest.approx(-120e-6, abs=1e-9)
    assert az == pytest.approx(-170e-6, abs=1e-9)


@pytest.mark.parametrize("tau, c3", [(8e-9, 1e-12), (2e-9, 24e-12), (-1e-9, 24e-12)])
def test_integrator_lag_of_a_known_response(tau, c3):
    omega = 2 * np.pi * 2e6
    ideal = -10e6 / (1 + 1j * omega * 10e6 * c3)
    response = ideal / (1 + 1j * omega * tau) if tau > 0 else ideal * (1 - 1j * omega * tau)
    assert integrator_lag(response.real, response.imag, c3) == pytest.approx(tau, rel=0.02)


def test_integrator_lag_refuses_a_response_that_is_no_integrator():
    with pytest.raises(CharacterisationError, match="outside -45 to 45"):
        integrator_lag(1.0, 0.0, 1e-12)


# the parameter file

def test_parameter_file_round_trip(tmp_path):
    params = parameters()
    params.write(tmp_path / "params.txt", "test case")
    again = read_parameters(tmp_path / "params.txt")
    assert again.scalars() == pytest.approx(params.scalars(), rel=1e-8)
    assert again.a2_offset_rising == pytest.approx(-5.5e-4) and again.lag_slow_rising == pytest.approx(17e-9)
    assert np.allclose(again.slope.y, params.slope.y, rtol=1e-8)
    assert np.allclose(again.mirror.y, params.mirror.y, rtol=1e-8)
    assert np.allclose(again.a2_input.x, params.a2_input.x)
    assert np.allclose(again.a2_input_rising.levels, [0.9, 1.0, 1.1, 1.2])
    assert np.allclose(again.plate_residual.y, params.plate_residual.y, rtol=1e-8)
    assert np.allclose(again.plate_residual.x, [2.0, 2.15, 2.3, 2.45])
    assert again.loop_gain(1.3) == pytest.approx(params.loop_gain(1.3), rel=1e-6)
    assert again.loop_gain(1.3, rising=True) == pytest.approx(params.loop_gain(1.3, rising=True), rel=1e-6)


# the loop gain in each direction

def test_loop_gain_of_straight_tables():
    params = parameters()
    # 1.3 V in 1.5 us on 1 pF takes 0.8667 uA; the falling table gives 1 uA/V at vg2 = 2.3 V
    vc, current, gain = params.operating_point(1.3)
    assert current == pytest.approx(1.3e-12 / 1.5e-6)
    assert vc == pytest.approx(1.5 + (2.2e-6 + 2e-8 - current) / 1e-6)
    assert gain == pytest.approx(2 / 12 * 1e-6 * 1.5e-6 / 1e-12)
    # the mirror returns 0.98 of the current, at vg2 = 1.0 V: the same current at a lower vc, and
    # 0.98 of the gm
    vc_rising, current_rising, gain_rising = params.operating_point(1.3, rising=True)
    assert current_rising == pytest.approx(current)
    assert vc_rising == pytest.approx(1.5 + (2.2e-6 + 1e-8 - current / 0.98) / 1e-6)
    assert gain_rising == pytest.approx(0.98 * gain)


def test_loop_gain_needs_a_level_of_its_table():
    with pytest.raises(CharacterisationError, match="no level at vg2 = 2.3 V"):
        parameters().loop_gain(1.3, 2.3, rising=True)
    with pytest.raises(CharacterisationError, match="outside the table"):
        parameters().loop_gain(9.0, rising=True)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_parameters(tmp_path / "absent.txt")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("cf 2.", "cf two"), "could not convert"),
    (lambda text: text.replace("c1 ", "# c1 "), "expected c3_fast"),
    (lambda text: text.replace("table a2_input 4 151", "table a2_input 4 150"), "changes its x|should have"),
    (lambda text: text.replace("table slope_current", "table other"), "tables are"),
    (lambda text: text.replace("table mirror_current", "table other"), "tables are"),
    (lambda text: text.replace("table plate_residual", "table other"), "tables are"),
    (lambda text: text.replace("vc_switch_step_rising", "vc_switch_step_risen"), "expected c3_fast"),
    (lambda text: text.replace("lag_fast_rising 1.6", "lag_fast_rising x1.6"), "could not convert"),
    (lambda text: text.replace("table a2_input_rising 4 131", "table a2_input_rising 4 130"), "changes its x|should have"),
    (lambda text: text + "cf 2e-12\n", "given twice"),
    (lambda text: text[:len(text) // 2], "should have"),
    (lambda text: text.replace("2.3000 2.000000", "2.3000 2.000000 7", 1), "should have"),
])
def test_garbled_parameter_file_fails(tmp_path, change, message):
    parameters().write(tmp_path / "params.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(change((tmp_path / "params.txt").read_text()))
    with pytest.raises(CharacterisationError, match=message):
        read_parameters(garbled)


def test_header_of_a_run_deck(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt\n.lib models.lib mos_tt\n.temp 27\n.param vdd=3.3\n.include cells.spice\nx1 a b c\n")
    header = header_of_run(deck, tmp_path / "header.spice")
    assert header.read_text() == "* run at tt\n.lib models.lib mos_tt\n.temp 27\n.param vdd=3.3\n"
    deck.write_text("* run at tt\n.include cells.spice\n")
    with pytest.raises(CharacterisationError, match="loads no models"):
        header_of_run(deck, tmp_path / "header.spice")


# the model's arithmetic

def rows(endpoints, vrefh=2.3, vrefl=1.0):
    """End point rows as model_runs writes them, one a period."""
    return np.array([[period + 1, 1000.0 * period, 0, high, low, point, high]
                     for period, (point, high, low) in enumerate(zip(endpoints, np.broadcast_to(vrefh, len(endpoints)),
                                                                      np.broadcast_to(vrefl, len(endpoints))))])


def test_errors_are_end_point_less_vref_l():
    points = rows([1.0012, 0.9990, 0.9016], vrefl=[1.0, 1.0, 0.9])
    assert errors_mv(points) == pytest.approx([1.2, -1.0, 1.6])
    with pytest.raises(ModelError, match="columns"):
        errors_mv(points[:, :5])


def test_rising_errors_are_end_point_less_vref_h():
    points = rows([1.0012, 2.3011, 2.0023, 0.9000], vrefh=[2.3, 2.3, 2.0, 2.0], vrefl=[1.0, 1.0, 0.9, 0.9])
    assert errors_mv(points, [0, 1, 1, 0]) == pytest.approx([1.2, 1.1, 2.3, 0.0])


@pytest.mark.parametrize("directions", [[0, 0, 0], [1, 1, 1], [0, 1, 0]])
def test_errors_fail_where_the_schedule_names_the_other_direction(directions):
    # falling, rising, falling as the model ran them
    points = rows([1.0010, 2.2990, 1.0005])
    if directions == [0, 1, 0]:
        assert errors_mv(points, directions) == pytest.approx([1.0, -1.0, 0.5])
        return
    with pytest.raises(ModelError, match="nearer the other reference"):
        errors_mv(points, directions)


def test_errors_need_a_direction_for_each_end_point():
    with pytest.raises(ModelError, match="2 directions for 3 end points"):
        errors_mv(rows([1.0, 1.0, 1.0]), [0, 0])


def test_segments_cut_after_each_boundary():
    schedule = Schedule(1, 2.3, 1.0)
    schedule.run(20)
    assert segments_of(schedule, [8, 16]) == [(0, 8), (8, 16), (16, 20)]
    with pytest.raises(ModelError, match="do not cut"):
        segments_of(schedule, [16, 8])
    with pytest.raises(ModelError, match="do not cut"):
        segments_of(schedule, [8, 20])


def test_span_steps_pick_the_steps_that_move_the_span():
    # a step of the span by 200 mV after period 4, one of 1 mV after 8, one of 200 mV after 12
    vrefh = [2.3] * 4 + [2.0] * 4 + [2.001] * 4 + [2.3] * 4
    vrefl = [1.0] * 4 + [0.9] * 4 + [0.9] * 4 + [1.0] * 4
    points = rows([1.0] * 16, vrefh, vrefl)
    segments = [(0, 4), (4, 8), (8, 12), (12, 16)]
    assert span_steps(points, segments) == [(4, 8), (12, 16)]
    # the first segment has no period before it; the last one counts
    assert span_steps(points, [(0, 4), (12, 16)]) == [(12, 16)]


@pytest.mark.parametrize("worst_at", [6, 13])
def test_agreement_slice_holds_the_8_periods_after_the_step(worst_at):
    difference = np.full(14, 0.5)
    difference[5] = 9.0
    difference[worst_at] = -2.5
    compared = after_step(difference, 6)
    assert len(compared) == 8
    assert float(np.max(np.abs(compared))) == pytest.approx(2.5)
    with pytest.raises(ModelError, match="no 8 periods"):
        after_step(difference[:13], 6)


def ramp_samples(bow_lsb=0.0, kink_at=None, kink_lsb=0.0, windows=1):
    """Half-clock samples of slow ramps as model_runs writes them: 720 clocks of ramp from 2.3 V
    to 1.0 V, CNT_EN from half a clock after the start to the steering edge, with a parabolic bow
    and a kink of known size in LSB."""
    lsb = 1.3 / 4096
    samples = []
    for window in range(windows):
        start = 100.0 + window * 40000.0
        for index in range(-20, 1460):
            time = start + 25.0 * index
            share = min(max(index / 1440, 0.0), 1.0)
            level = 2.3 - 1.3 * share + 4 * bow_lsb * lsb * share * (1 - share)
            if kink_at is not None:
                level += kink_lsb * lsb * max(0.0, 1 - abs(share - kink_at) * 40)
            samples.append((time, level, int(1 <= index < 1440)))
    return np.array(samples)


def test_inl_window_is_the_last_whole_count_window():
    ramp = ramp_samples(windows=2)
    rise, fall = inl_window(ramp)
    assert rise == pytest.approx((40100.0 + 25.0) * 1e-9)
    assert fall == pytest.approx((40100.0 + 25.0 * 1440) * 1e-9)


def test_inl_window_of_samples_without_a_window_fails():
    ramp = ramp_samples()
    with pytest.raises(ModelError, match="no whole count window"):
        inl_window(np.column_stack((ramp[:, :2], np.zeros(len(ramp)))))
    with pytest.raises(ModelError, match="rows of time"):
        inl_window(ramp[:, :2])


def test_model_inl_of_a_known_bow():
    assert model_inl(ramp_samples(bow_lsb=1.0)).inl_lsb == pytest.approx(1.0, abs=0.01)
    assert model_inl(ramp_samples(bow_lsb=-0.5)).worst_lsb == pytest.approx(-0.5, abs=0.01)


def rising(samples):
    """The same ramps mirrored about 1.65 V, so they rise from 1.0 V to 2.3 V."""
    return np.column_stack((samples[:, 0], 3.3 - samples[:, 1], samples[:, 2]))


@pytest.mark.parametrize("bow_lsb", [0.7, -0.3])
def test_rising_model_inl_of_a_known_bow(bow_lsb):
    detail = model_inl(rising(ramp_samples(bow_lsb=bow_lsb)), rising=True)
    assert detail.inl_lsb == pytest.approx(abs(bow_lsb), abs=0.01)
    # measured upside down, the rising ramp keeps the sign of the falling ramp that it mirrors
    assert detail.worst_lsb == pytest.approx(bow_lsb, abs=0.01)


def test_model_inl_refuses_a_ramp_of_the_other_direction():
    with pytest.raises(MeasureError, match="falling ramp is expected"):
        model_inl(rising(ramp_samples()))
    with pytest.raises(MeasureError, match="falling ramp is expected"):
        model_inl(ramp_samples(), rising=True)


@pytest.mark.parametrize("kink_at", [0.05, 0.95])
def test_model_inl_finds_the_worst_code_at_either_end(kink_at):
    detail = model_inl(ramp_samples(kink_at=kink_at, kink_lsb=0.8))
    assert detail.inl_lsb == pytest.approx(0.8, abs=0.02)
    assert detail.code == pytest.approx(kink_at * 4096, abs=5)


# schedules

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
    assert (4425.0 + 34 * 50, 2.3, 1.0, 0, 0) in schedule.rows
    assert (4425.0 + 34 * 50 + 1, 2.0, 0.9, 0, 0) in schedule.rows


def test_rising_schedule_starts_and_steps_a_clock_later():
    schedule = Schedule(0, 2.3, 1.0, 1)
    schedule.run(2)
    # the rising hold is a clock longer, so the first ramp starts a clock earlier after the release
    assert schedule.starts[:2] == [2375.0, 4375.0]
    schedule.step(2.0, 0.9)
    schedule.run(1)
    # the rising reset of period 2 starts at clock 34.5
    assert (4375.0 + 34.5 * 50, 2.3, 1.0, 0, 1) in schedule.rows
    assert (4375.0 + 34.5 * 50 + 1, 2.0, 0.9, 0, 1) in schedule.rows


def test_schedule_range_change_before_the_reset_that_takes_it():
    schedule = Schedule(0, 2.3, 1.0)
    schedule.run(2)
    schedule.run(1, range_=1)
    times = [time for time, _, _, range_, _ in schedule.rows if range_ == 1]
    # just after the steering edge of the last fast period, ahead of the sampling at clock 34
    assert times[0] == pytest.approx(4425.0 + 30 * 50 + 10 + 1)
    assert schedule.starts[-1] == 6425.0 + 800 * 50


def test_walk_and_alternate_step_once_a_period():
    schedule = Schedule(0, 2.3, 1.0)
    schedule.run(1)
    schedule.walk(2.33, 1.0, 3)
    schedule.alternate(-0.01, 0.0, 4)
    levels = [(round(high, 6), low) for _, high, low, _, _ in schedule.rows[2::2]]
    assert levels == [(2.31, 1.0), (2.32, 1.0), (2.33, 1.0), (2.32, 1.0), (2.33, 1.0), (2.32, 1.0), (2.33, 1.0)]
    assert len(schedule.ranges) == 8


@pytest.mark.parametrize("range_", [0, 1])
def test_drift_keeps_clear_of_the_auto_zeros(range_):
    schedule = drift_schedule(range_)
    starts = np.array(schedule.starts)
    stepped = {int(np.searchsorted(starts, time, side="right")) for time, *_ in schedule.rows[1:]}
    auto_zeros = set(range(AZ_FIRST, len(schedule.ranges), AZ_EVERY))
    assert not any(abs(period - zero) < QUIET for period in stepped for zero in auto_zeros)
    # each reference walks 150 mV in steps of 3.5 mV, one a reset
    highs = np.array([high for _, high, _, _, _ in schedule.rows])
    lows = np.array([low for _, _, low, _, _ in schedule.rows])
    assert (highs.min(), highs.max(), lows.min()) == (pytest.approx(2.15), pytest.approx(2.45), pytest.approx(0.9))
    assert max(np.abs(np.diff(highs)).max(), np.abs(np.diff(lows)).max()) == pytest.approx(0.150 / 43, rel=1e-6)


def test_agreement_schedule_steps_in_each_direction():
    schedule = agreement_schedule()
    assert len(schedule.ranges) == RISING_STEP + 8 == 26
    assert schedule.directions == [0] * 14 + [1] * 12
    steps = [time for time, *_ in schedule.rows[1:]]
    # DIR just after the steering edge of period 14, the steps in the resets of periods 6 and 18
    assert steps == [2425.0 + 5 * 2000 + 1700, 2425.0 + 5 * 2000 + 1701,
                     2425.0 + 13 * 2000 + 1510, 2425.0 + 13 * 2000 + 1511,
                     2425.0 + 17 * 2000 + 1725, 2425.0 + 17 * 2000 + 1726]
    assert FALLING_STEP == 6


# a2's input table from a dc sweep

def sweep(levels, rising, deviation):
    """Rows of a2's input sweep as wrdata writes them: current, vg2, current, ramp, current and the
    reference, with vg2 off the reference by deviation(distance of the ramp from it)."""
    table = []
    for level in levels:
        for current in np.arange(0, 146) * 1e-9:
            distance = current * 10e6
            ramp = level + distance if rising else level - distance
            table.append((current, level + deviation(distance), current, ramp, current, level))
    return np.array(table)


def test_rising_input_table_of_a_known_sweep(tmp_path):
    path = tmp_path / "a2_input_rising_slow.txt"
    np.savetxt(path, sweep([0.9, 1.0, 1.1, 1.2], True, lambda rise: -5e-4 - 1e-4 * rise))
    table = input_table(path, RISES, rising=True)
    assert np.allclose(table.levels, [0.9, 1.0, 1.1, 1.2])
    assert np.allclose(table.row(1.1), -5e-4 - 1e-4 * RISES)
    # read as a falling sweep, the ramp never leaves the reference in the falling direction
    with pytest.raises(CharacterisationError, match="spans only"):
        input_table(path, RISES)


def test_rising_input_table_refuses_a_short_sweep(tmp_path):
    path = tmp_path / "a2_input_rising_slow.txt"
    data = sweep([0.9, 1.0], True, lambda rise: 0.0)
    np.savetxt(path, data[data[:, 3] - data[:, 5] < 1.2])
    with pytest.raises(CharacterisationError, match="spans only 0.000 to 1.190 V"):
        input_table(path, RISES, rising=True)
    path.write_text("0 1 0 1.2\n")
    with pytest.raises(CharacterisationError, match="too few columns"):
        input_table(path, RISES, rising=True)


def test_plate_schedule_swings_about_each_level():
    levels = plate_schedule()
    assert len(levels) == PLATE_SETTLING + PLATE_PERIODS * len(PLATE_LEVELS) + 1
    assert np.all(levels[:PLATE_SETTLING] == PLATE_LEVELS[0]) and levels[-1] == levels[-2]
    for row, level in enumerate(PLATE_LEVELS):
        swing = levels[PLATE_SETTLING + row * PLATE_PERIODS:PLATE_SETTLING + (row + 1) * PLATE_PERIODS] - level
        assert np.allclose(np.abs(swing), PLATE_SWING) and np.all(swing[1:] * swing[:-1] < 0)


def test_level_table_needs_every_level_at_equal_length():
    vc = np.tile(np.linspace(0.8, 3.0, 12), 4)
    level = np.repeat([0.9, 1.0, 1.1, 1.2], 12)
    table = level_table("mirror_current", vc, -vc, level, 4)
    assert table.y.shape == (4, 12)
    with pytest.raises(CharacterisationError, match="not 4 levels"):
        level_table("mirror_current", vc[:-1], -vc[:-1], level[:-1], 4)
    with pytest.raises(CharacterisationError, match="not 5 levels"):
        level_table("mirror_current", vc, -vc, level, 5)
