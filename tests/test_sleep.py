# ============================================================================
# test_sleep.py  standby, sleep and wake figures from waveforms
# ============================================================================

import numpy as np
import pytest

from measure.curves import SweepError
from measure.pattern import PERIOD, SEQUENCES, SLEEP_RUN, SLEEP_WINDOW, expected, tail
from measure.waves import sleep_figures, sleep_supply_figures, supply_figures, window_average

VDD = 1.98
STEP = 50e-12


def ramp(time, when, before, after, edge=100e-12):
    share = np.clip((time - when) / edge + 0.5, 0.0, 1.0)
    return before + (after - before) * share


def level_wave(time, steps, initial=0.0):
    """Piecewise level with 100 ps edges at the given (time, level) steps."""
    values = np.full_like(time, initial)
    level = initial
    for when, after in steps:
        values = np.where(time >= when - 50e-12, ramp(time, when, level, after), values)
        level = after
    return values


# ---------------------------------------------------------------- standby and sleep currents
def standby_waves(currents, extra=None):
    """far_corner tail with constant part currents (amperes) in each window.

    currents: {window: (core, ladder, periphery)}; outside the windows every
    part draws 1 mA, which no window may pick up.
    """
    cycles, _ = SEQUENCES["far_corner"]()
    ending = tail("far_corner", cycles)
    time = np.arange(0.0, ending.stop + STEP / 2, STEP)
    waves = {"time": time, "v(clk)": np.zeros_like(time), "v(sleep)": np.zeros_like(time)}
    for index, name in enumerate(("i_core", "i_ref", "i_per")):
        values = np.full_like(time, 1e-3)
        for window, (start, stop) in ending.windows.items():
            inside = (time >= start - 2e-9) & (time <= stop + 2e-9)
            values[inside] = currents[window][index]
        waves[name] = values
    if extra:
        extra(waves, ending)
    return waves, ending


def sleep_waves(core=0.05e-6, ladder=1e-9, periphery=4e-9, stop=SLEEP_RUN):
    """Settled sleep run: sleep high, clk low, constant part currents."""
    time = np.arange(0.0, stop + STEP / 2, STEP)
    waves = {"time": time, "v(clk)": np.zeros_like(time), "v(sleep)": np.full_like(time, VDD)}
    for name, value in (("i_core", core), ("i_ref", ladder), ("i_per", periphery)):
        waves[name] = np.full_like(time, value)
    # the first nanoseconds may hold what the window must not pick up
    waves["i_core"][time < SLEEP_WINDOW[0] - 1e-9] = 1e-3
    return waves


CURRENTS = {
    "standby_a": (0.16e-6, 2.5e-6, 3.0e-6),
    "standby_b": (0.17e-6, 2.5e-6, 1.2e-6),
}


def test_known_standby_currents():
    waves, ending = standby_waves(CURRENTS)
    figures = supply_figures(waves, ending, VDD)
    assert figures["standby_ua"] == pytest.approx(5.66, rel=1e-6)
    assert figures["standby_periphery_ua"] == pytest.approx(3.0, rel=1e-6)
    assert figures["standby_ladder_ua"] == pytest.approx(2.5, rel=1e-6)
    assert figures["standby_core_ua"] == pytest.approx(0.16, rel=1e-6)
    assert figures["standby_per_bit_na"] == pytest.approx(5660 / 256, rel=1e-6)
    assert figures["standby_b_ua"] == pytest.approx(3.87, rel=1e-6)


def test_worse_register_state_is_picked_in_either_order():
    swapped = dict(standby_a=CURRENTS["standby_b"], standby_b=CURRENTS["standby_a"])
    for currents in (CURRENTS, swapped):
        figures = supply_figures(*standby_waves(currents), VDD)
        assert figures["standby_ua"] == pytest.approx(5.66, rel=1e-6)


def test_known_sleep_current():
    figures = sleep_supply_figures(sleep_waves(), VDD)
    assert figures["sleep_ua"] == pytest.approx(0.055, rel=1e-6)
    assert figures["sleep_core_ua"] == pytest.approx(0.05, rel=1e-6)
    assert figures["sleep_ladder_ua"] == pytest.approx(0.001, rel=1e-6)
    assert figures["sleep_periphery_ua"] == pytest.approx(0.004, rel=1e-6)
    assert figures["sleep_per_bit_na"] == pytest.approx(55 / 256, rel=1e-6)


def test_window_average_of_a_ramp():
    time = np.linspace(0.0, 10e-9, 101)
    waves = {"time": time, "i": time * 1e3}
    assert window_average(waves, "i", 2e-9, 6e-9) == pytest.approx(4e-6, rel=1e-9)


def test_missing_current_fails():
    waves, ending = standby_waves(CURRENTS)
    del waves["i_per"]
    with pytest.raises(SweepError, match="no wave for i_per"):
        supply_figures(waves, ending, VDD)
    waves = sleep_waves()
    del waves["i_ref"]
    with pytest.raises(SweepError, match="no wave for i_ref"):
        sleep_supply_figures(waves, VDD)


def test_window_past_the_run_fails():
    waves, ending = standby_waves(CURRENTS)
    keep = waves["time"] < ending.windows["standby_b"][0]
    short = {name: values[keep] for name, values in waves.items()}
    with pytest.raises(SweepError, match="outside the run"):
        supply_figures(short, ending, VDD)
    with pytest.raises(SweepError, match="sleep run stopped"):
        sleep_supply_figures(sleep_waves(stop=SLEEP_WINDOW[1] / 2), VDD)


def test_sleep_low_in_the_sleep_run_fails():
    waves = sleep_waves()
    waves["v(sleep)"] = np.zeros_like(waves["time"])
    with pytest.raises(SweepError, match="sleep is low in the sleep"):
        sleep_supply_figures(waves, VDD)


def test_sleep_high_in_a_standby_window_fails():
    def asleep(waves, ending):
        waves["v(sleep)"] = np.full_like(waves["time"], VDD)
    with pytest.raises(SweepError, match="sleep is high in the standby"):
        supply_figures(*standby_waves(CURRENTS, asleep), VDD)


def test_running_clock_in_a_standby_window_fails():
    def clock(waves, ending):
        waves["v(clk)"] = np.full_like(waves["time"], VDD)
    waves, ending = standby_waves(CURRENTS, clock)
    with pytest.raises(SweepError, match="clk is not low"):
        supply_figures(waves, ending, VDD)


@pytest.mark.parametrize("part", [0, 1, 2])
def test_negative_part_fails(part):
    currents = dict(CURRENTS)
    values = list(currents["standby_b"])
    values[part] = -0.18e-6
    currents["standby_b"] = tuple(values)
    with pytest.raises(SweepError, match="reads -0.18 uA in the standby_b window"):
        supply_figures(*standby_waves(currents), VDD)
    with pytest.raises(SweepError, match="the ladder reads"):
        sleep_supply_figures(sleep_waves(ladder=-2e-9), VDD)


# ---------------------------------------------------------------- retention and wake
def slice_waves(drift=0.0, wrong=False, wake_ns=3.0, access=2e-9, vdd=1.62):
    """slice_far tail: vddc at 1.0 V in sleep, moving by `drift` through it."""
    cycles, image = SEQUENCES["slice_far"]()
    ending = tail("slice_far", cycles)
    memory = expected(cycles, image)[1]
    time = np.arange(0.0, ending.stop + STEP / 2, STEP)
    (start, wake), = ending.sleeps
    hold_from, hold_to = ending.retention
    waves = {"time": time, "v(sleep)": level_wave(time, [(start, vdd), (wake, 0.0)])}
    vddc = np.full_like(time, vdd)
    asleep = (time >= start) & (time < wake)
    vddc[(time >= start) & (time < wake + wake_ns * 1e-9)] = 1.0
    inside = (time >= hold_from) & (time <= hold_to)
    vddc[inside] = 1.0 + drift * (time[inside] - hold_from) / (hold_to - hold_from)
    vddc[(time > hold_to) & (time < wake + wake_ns * 1e-9)] = 1.0 + drift
    waves["v(xsram.vddc15)"] = vddc
    vddp = np.where(asleep, 0.0, vdd)
    vddp[(time >= wake) & (time < wake + 1e-9)] = 0.5 * vdd
    waves["v(xsram.vddp)"] = vddp
    steps = []
    for cycle, rise in zip(ending.cycles, ending.rises):
        bit = (memory[cycle.row] >> 15) & 1
        if wrong and cycle is ending.cycles[0]:
            bit ^= 1
        steps.append((rise + access, vdd * bit))
    waves["v(dout15)"] = level_wave(time, steps)
    return waves, ending, memory


def test_known_retention_and_wake():
    waves, ending, memory = slice_waves(drift=0.004)
    figures = sleep_figures(waves, ending, memory, 1.62)
    assert figures["retention_mv"] == pytest.approx(1004.0, abs=0.5)
    assert figures["retention_drift_mv"] == pytest.approx(4.0, abs=0.3)
    assert figures["sleep_bit_errors"] == 0
    assert figures["wake_vddc_ns"] == pytest.approx(3.0, abs=0.1)
    assert figures["wake_vddp_ns"] == pytest.approx(1.0, abs=0.1)
    (_, wake), = ending.sleeps
    assert figures["wake_read_ns"] == pytest.approx(1e9 * (ending.rises[0] - wake) + 2.0, abs=0.1)


def test_falling_retention_level_counts_as_drift():
    figures = sleep_figures(*slice_waves(drift=-0.012)[:2], slice_waves()[2], 1.62)
    assert figures["retention_drift_mv"] == pytest.approx(12.0, abs=0.3)
    assert figures["retention_mv"] == pytest.approx(988.0, abs=0.5)


def test_wrong_read_after_wake_is_an_error():
    waves, ending, memory = slice_waves(wrong=True)
    assert sleep_figures(waves, ending, memory, 1.62)["sleep_bit_errors"] == 1


def test_slow_read_after_wake_sets_the_wake_time():
    waves, ending, memory = slice_waves(access=4e-9)
    (_, wake), = ending.sleeps
    figures = sleep_figures(waves, ending, memory, 1.62)
    assert figures["wake_read_ns"] == pytest.approx(1e9 * (ending.rises[0] - wake) + 4.0, abs=0.1)


def test_missing_column_supply_fails():
    waves, ending, memory = slice_waves()
    del waves["v(xsram.vddc15)"]
    with pytest.raises(SweepError, match="no wave for xsram.vddc15"):
        sleep_figures(waves, ending, memory, 1.62)


def test_tails_fit_the_period():
    for name in ("far_corner", "slice_far"):
        cycles, _ = SEQUENCES[name]()
        ending = tail(name, cycles)
        assert ending.rises[0] >= len(cycles) * PERIOD
        assert all(later - earlier >= PERIOD for earlier, later in zip(ending.rises, ending.rises[1:]))
