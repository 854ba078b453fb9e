# ============================================================================
# test_sleep.py  standby, sleep and wake figures from waveforms
# ============================================================================

import numpy as np
import pytest

from measure import post
from measure.curves import SweepError
from measure.pattern import (ENTRY_LEAD, PERIOD, SEQUENCES, SHORTEST_LEAD, SLEEP_RUN, SLEEP_WINDOW, WAKE,
                              slice_sleep, tail)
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


# ---------------------------------------------------------------- sleep run
def sleep_run_waves(drift=0.0, long_drift=0.0, wrong=None, access=2e-9, wordline=0.0,
                    held_high=False, vdd=1.62):
    """slice_sleep with vddc at 0.9 V in each sleep, moving by the drifts.

    `wrong` is the index of a read that returns the inverse, `wordline` a
    level that wl3 takes in the short sleep, and `held_high` starts dout
    high after the last wake.
    """
    run = slice_sleep()
    time = np.arange(0.0, run.stop + STEP / 2, STEP)
    steps = []
    for start, stop in run.sleeps[1:]:
        steps += [(start, vdd), (stop, 0.0)]
    waves = {"time": time, "v(sleep)": level_wave(time, [(run.sleeps[0][1], 0.0)] + steps, initial=vdd)}
    waves["v(clk)"] = level_wave(time, [step for rise in run.rises
                                        for step in ((rise, vdd), (rise + PERIOD / 2, 0.0))])
    asleep = np.array([run.asleep(when) for when in time])
    vddc = np.where(asleep, 0.9, vdd)
    hold_from, hold_to = run.long_sleep
    inside = time <= hold_to
    vddc[inside] = 0.9 + long_drift * time[inside] / hold_to
    hold_from, hold_to = run.retention
    inside = (time >= hold_from) & (time <= hold_to)
    vddc[inside] = 0.9 + drift * (time[inside] - hold_from) / (hold_to - hold_from)
    waves["v(xsram.vddc15)"] = vddc
    waves["v(xsram.vddp)"] = np.where(asleep, 0.0, vdd)
    for row in range(16):
        waves[f"v(xsram.wl{row})"] = np.zeros_like(time)
    short = (time >= run.sleeps[1][0] + 10e-9) & (time <= run.sleeps[1][0] + 20e-9)
    waves["v(xsram.wl3)"][short] = wordline
    dout = []
    for index, cycle in run.live_cycles().items():
        rise = run.rises[index]
        bit = (run.image[cycle.row] >> 15) & 1
        dout.append((rise + access, vdd * (bit ^ (index == wrong))))
        after = next((start for start, _ in run.sleeps if start > rise), None)
        if after is not None:
            dout.append((after + 1e-9, 0.0))
    if held_high:
        dout.append((run.sleeps[-1][1] + 2e-9, vdd))
    waves["v(dout15)"] = level_wave(time, sorted(dout))
    return waves, run


def test_sleep_run_reads_one_first_after_every_wake():
    run = slice_sleep()
    assert len(run.sleeps) == 3 and run.sleeps[0][0] == 0.0
    for index in run.first_reads():
        assert not run.cycles[index].write
        assert (run.image[run.cycles[index].row] >> 15) & 1 == 1
    live = run.live_cycles()
    assert all(not cycle.write for cycle in live.values())
    assert len(live) == 6


def test_sleep_run_blocks_a_write_of_the_inverse_at_each_lead():
    run = slice_sleep()
    blocked = [index for index in range(len(run.cycles)) if run.asleep(run.rises[index])]
    assert len(blocked) == 2
    leads = []
    for index in blocked:
        cycle = run.cycles[index]
        assert cycle.write and cycle.word == run.image[cycle.row] ^ 0xFFFF
        start = max(start for start, _ in run.sleeps if start <= run.rises[index])
        leads.append(run.rises[index] - start)
    assert leads == pytest.approx([ENTRY_LEAD, SHORTEST_LEAD])
    assert {run.cycles[index].row for index in blocked} == {14, 15}


def test_known_sleep_run_figures():
    waves, run = sleep_run_waves(drift=0.004, long_drift=-0.006)
    figures = sleep_figures(waves, run, 1.62)
    assert figures["long_sleep_mv"] == pytest.approx(900.0, abs=0.5)
    assert figures["long_sleep_drift_mv"] == pytest.approx(6.0, abs=0.3)
    assert figures["retention_mv"] == pytest.approx(904.0, abs=0.5)
    assert figures["retention_drift_mv"] == pytest.approx(4.0, abs=0.3)
    assert figures["retention_sag_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["sleep_bit_errors"] == 0
    assert figures["sleep_wordline_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["wake_dout_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["wake_read_ns"] == pytest.approx(1e9 * WAKE + 2.0, abs=0.1)


def test_wordline_in_sleep_is_the_highest_level():
    waves, run = sleep_run_waves(wordline=0.25)
    assert sleep_figures(waves, run, 1.62)["sleep_wordline_mv"] == pytest.approx(250.0, abs=0.5)


def test_wordline_outside_sleep_is_not_counted():
    waves, run = sleep_run_waves()
    awake = (waves["time"] > run.sleeps[0][1] + 1e-9) & (waves["time"] < run.rises[1] + 5e-9)
    waves["v(xsram.wl15)"] = np.where(awake, 1.62, 0.0)
    assert sleep_figures(waves, run, 1.62)["sleep_wordline_mv"] < 1.0


@pytest.mark.parametrize("index", [0, 1, 3, 7])
def test_wrong_read_after_wake_is_an_error(index):
    waves, run = sleep_run_waves(wrong=index)
    assert sleep_figures(waves, run, 1.62)["sleep_bit_errors"] == 1


def test_slow_first_read_sets_the_wake_time():
    waves, run = sleep_run_waves(access=4e-9)
    assert sleep_figures(waves, run, 1.62)["wake_read_ns"] == pytest.approx(1e9 * WAKE + 4.0, abs=0.1)


def test_output_high_before_the_first_read_fails_the_wake_time():
    waves, run = sleep_run_waves(held_high=True)
    figures = sleep_figures(waves, run, 1.62)
    assert figures["wake_dout_mv"] == pytest.approx(1620.0, abs=1.0)
    assert figures["wake_read_ns"] > 1e9 * (WAKE + PERIOD)


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_either_way_counts(sign):
    waves, run = sleep_run_waves(drift=sign * 0.012, long_drift=-sign * 0.008)
    figures = sleep_figures(waves, run, 1.62)
    assert figures["retention_drift_mv"] == pytest.approx(12.0, abs=0.3)
    assert figures["long_sleep_drift_mv"] == pytest.approx(8.0, abs=0.3)


@pytest.mark.parametrize("sign, sag", [(1, 0.0), (-1, 12.0)])
def test_only_a_fall_of_the_short_sleep_level_sags(sign, sag):
    waves, run = sleep_run_waves(drift=sign * 0.012)
    assert sleep_figures(waves, run, 1.62)["retention_sag_mv"] == pytest.approx(sag, abs=0.3)


@pytest.mark.parametrize("node", ["v(xsram.vddc15)", "v(xsram.wl7)", "v(dout15)", "v(sleep)"])
def test_missing_wave_fails(node):
    waves, run = sleep_run_waves()
    del waves[node]
    with pytest.raises(SweepError, match="no wave for"):
        sleep_figures(waves, run, 1.62)


def test_run_that_stops_early_fails():
    waves, run = sleep_run_waves()
    keep = waves["time"] < run.rises[-1]
    with pytest.raises(SweepError):
        sleep_figures({name: values[keep] for name, values in waves.items()}, run, 1.62)


def test_sleep_never_high_fails():
    waves, run = sleep_run_waves()
    waves["v(sleep)"] = np.zeros_like(waves["time"])
    with pytest.raises(SweepError, match="sleep is never high"):
        sleep_figures(waves, run, 1.62)


def test_tail_fits_the_period():
    cycles, _ = SEQUENCES["far_corner"]()
    ending = tail("far_corner", cycles)
    assert ending.rises[0] >= len(cycles) * PERIOD
    assert all(later - earlier >= PERIOD for earlier, later in zip(ending.rises, ending.rises[1:]))


# ---------------------------------------------------------------- bench post
def write_run(folder, waves, cells=True):
    names = ["time"] + [name for name in waves if name != "time"]
    rows = np.column_stack([waves[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (folder / "slice_sleep_waves.txt").write_text("\n".join(lines) + "\n")
    if cells:
        run = slice_sleep()
        text = "".join(f"cell {row} 15 {1.5 * bit} {1.5 * (1 - bit)}\n"
                       for row in range(16) for bit in [(run.image[row] >> 15) & 1])
        (folder / "cells.txt").write_text(text)


def test_post_prints_the_sleep_figures(tmp_path, monkeypatch, capsys):
    waves, _ = sleep_run_waves(drift=0.004)
    write_run(tmp_path, waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    assert post.main(["post", "slice_sleep"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["disturbed_bits"]) == 0
    assert float(printed["sleep_bit_errors"]) == 0
    assert float(printed["retention_drift_mv"]) == pytest.approx(4.0, abs=0.3)


def test_post_counts_a_flipped_cell(tmp_path, monkeypatch, capsys):
    waves, _ = sleep_run_waves()
    write_run(tmp_path, waves)
    cells = (tmp_path / "cells.txt").read_text().replace("cell 15 15 1.5 0.0", "cell 15 15 0.0 1.5")
    (tmp_path / "cells.txt").write_text(cells)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    assert post.main(["post", "slice_sleep"]) == 0
    assert "disturbed_bits = 1" in capsys.readouterr().out


def test_post_without_cells_fails(tmp_path, monkeypatch):
    waves, _ = sleep_run_waves()
    write_run(tmp_path, waves, cells=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    assert post.main(["post", "slice_sleep"]) == 1


def test_post_with_a_garbled_wave_line_fails(tmp_path, monkeypatch):
    waves, _ = sleep_run_waves()
    write_run(tmp_path, waves)
    path = tmp_path / "slice_sleep_waves.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    assert post.main(["post", "slice_sleep"]) == 1
