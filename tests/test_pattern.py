# ============================================================================
# test_pattern.py  bench sequences and their generated inputs
# ============================================================================

import re
from pathlib import Path

import pytest

from measure.pattern import (SEQUENCES, bench_stop, checkerboard, checkerboard_word, expected, far_corner,
                           final_cells, rise_time, sleep_stimulus, standby_cells, stimulus)

ROOT = Path(__file__).resolve().parent.parent


def test_checkerboard_words():
    assert checkerboard_word(0) == 0xAAAA
    assert checkerboard_word(15) == 0x5555
    assert checkerboard_word(15, inverse=True) == 0xAAAA


def test_far_corner_reads_toggle_every_output():
    cycles, image = far_corner()
    reads, final = expected(cycles, image)
    assert reads[2] ^ reads[3] == 0xFFFF
    assert reads[6] ^ reads[7] == 0xFFFF
    assert final[15] == checkerboard_word(15, inverse=True)
    assert final[0] == image[0]


def test_power_writes_flip_every_cell_and_reads_toggle_every_output():
    cycles, image = SEQUENCES["power"]()
    memory = list(image)
    writes = reads = 0
    previous = None
    for cycle in cycles:
        if cycle.write:
            assert cycle.word == memory[cycle.row] ^ 0xFFFF
            memory[cycle.row] = cycle.word
            writes += 1
        else:
            if previous is not None:
                assert memory[cycle.row] ^ previous == 0xFFFF
            previous = memory[cycle.row]
            reads += 1
    assert writes == reads == 6


def test_out_of_range_cycle_fails():
    cycles, image = far_corner()
    bad = [type(cycles[0])(True, 16, 0)]
    with pytest.raises(ValueError):
        expected(bad, image)


@pytest.mark.parametrize("name", sorted(SEQUENCES))
def test_committed_stimulus_is_current(name):
    committed = (ROOT / "tests" / "cases" / f"{name}.stim.spice").read_text()
    assert committed == stimulus(name)


def test_committed_sleep_stimulus_is_current():
    committed = (ROOT / "tests" / "cases" / "slice_sleep.stim.spice").read_text()
    assert committed == sleep_stimulus()


def test_committed_cell_files_are_current():
    assert (ROOT / "tests/cases/cells_final.spice").read_text() == final_cells()
    assert (ROOT / "tests/cases/leakage.ic.spice").read_text() == standby_cells()


# The two checkerboard halves share one deck
DECKS = {"checkerboard_first": "checkerboard_half", "checkerboard_second": "checkerboard_half"}


@pytest.mark.parametrize("name", sorted(SEQUENCES) + ["slice_sleep"])
def test_deck_runs_to_the_end_of_its_sequence(name):
    deck = (ROOT / "benches" / f"{DECKS.get(name, name)}.sp").read_text()
    match = re.search(r"^tran\s+\S+\s+([0-9.]+)n", deck, re.M)
    assert match and float(match.group(1)) * 1e-9 == pytest.approx(bench_stop(name))


def test_checkerboard_halves_make_the_whole_sequence():
    first, first_image = SEQUENCES["checkerboard_first"]()
    second, second_image = SEQUENCES["checkerboard_second"]()
    whole, whole_image = checkerboard()
    assert first + second == whole
    assert first_image == whole_image
    # the second half starts from the cells that the first leaves
    assert second_image == expected(first, first_image)[1]


@pytest.mark.parametrize("name", ["checkerboard_first", "checkerboard_second"])
def test_every_checkerboard_write_flips_its_cell(name):
    cycles, image = SEQUENCES[name]()
    writes = [cycle for cycle in cycles if cycle.write]
    assert len(writes) == 16
    assert all(cycle.word == image[cycle.row] ^ 0xFFFF for cycle in writes)


def test_inputs_change_at_the_hold_limit():
    text = stimulus("far_corner")
    line = next(line for line in text.splitlines() if line.startswith("vin_addr0 "))
    first_change = float(re.findall(r"([0-9.]+)n", line)[1]) * 1e-9
    assert first_change == pytest.approx(rise_time(0) + 0.3e-9)


def test_slice_stimulus_drives_and_starts_column_15_alone():
    text = stimulus("slice_far")
    assert "vin_din15 " in text and "vin_din14 " not in text
    assert ".ic v(xsram.xarray.xc15_15.q)" in text
    assert "xc15_14" not in text
    assert len(re.findall(r"^\.ic ", text, flags=re.M)) == 16


def test_slice_final_cells_cover_column_15_alone():
    text = final_cells([15], "cells_final_slice")
    assert "xsram.xarray.xc0_15.q" in text and "xc0_14" not in text


def test_sleep_stimulus_starts_asleep_with_the_low_nodes_held():
    text = sleep_stimulus()
    line = next(line for line in text.splitlines() if line.startswith("vin_sleep "))
    assert line.startswith("vin_sleep src_sleep 0 pwl(0.0000n {vdd} 19.9500n {vdd} 20.0500n 0 ")
    assert len(re.findall(r"^\.ic v\(xsram\.xarray\.xc\d+_15\.qb?\)=0$", text, flags=re.M)) == 16
    # cell (15, 15) holds 1 and cell (14, 15) holds 0
    assert ".ic v(xsram.xarray.xc15_15.qb)=0\n" in text
    assert ".ic v(xsram.xarray.xc14_15.q)=0\n" in text
    assert "vin_din14 " not in text


def test_sleep_stimulus_puts_the_clock_just_after_the_sleep_rise():
    text = sleep_stimulus()
    sleep = next(line for line in text.splitlines() if line.startswith("vin_sleep "))
    clock = next(line for line in text.splitlines() if line.startswith("vin_clk "))
    rises = [float(value) for value in re.findall(r"([0-9.]+)n", sleep)]
    clocks = [float(value) for value in re.findall(r"([0-9.]+)n", clock)]
    # 50% points: sleep at 79.5 ns, clk at 80.0 ns, then sleep at 284.4 ns, clk at 284.5 ns
    assert (rises[3] + rises[4]) / 2 == pytest.approx(79.5)
    assert 80.0 - 0.05 in clocks and 80.0 + 0.05 in clocks
    assert (rises[7] + rises[8]) / 2 == pytest.approx(284.4)
    assert 284.5 - 0.05 in clocks
