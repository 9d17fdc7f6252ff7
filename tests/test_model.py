import pathlib

import numpy
import pytest

from oraassistram import MeasureError
from oraassistram import model_bench, slice as slices
from oraassistram.waveform import Waveform

TABLES = pathlib.Path(__file__).parent.parent / "model" / "tables_tt_0v8.txt"
PERIOD = slices.PERIOD


def sensed_wave(pulses, vdd=0.8):
    """Waveform with a current pulse of 1 ns on the control sense in given windows, the rest quiet."""
    time = numpy.linspace(0, 200e-9, 20001)
    columns = {"time": time, "vdd": numpy.full_like(time, vdd)}
    for group in slices.SENSED:
        for side in ("p", "n"):
            columns[f"i(vsense_{group}_{side})"] = numpy.zeros_like(time)
    for start, amps in pulses:
        columns["i(vsense_control_p)"][(time >= start) & (time < start + 1e-9)] = amps
    return Waveform(columns)


def test_window_energy_is_charge_times_supply():
    wave = sensed_wave([(62e-9, 1e-3), (95e-9, 2e-3)])
    energy = model_bench.window_energies(wave, [60e-9, 90e-9, 120e-9], PERIOD)
    assert energy["control"] == pytest.approx([0.8, 1.6, 0.0], abs=0.02)
    assert energy["column"] == pytest.approx([0.0, 0.0, 0.0], abs=1e-9)


def test_window_energy_needs_every_sense():
    wave = sensed_wave([])
    del wave.columns["i(vsense_decoder_p)"], wave.columns["i(vsense_decoder_n)"]
    with pytest.raises(MeasureError):
        model_bench.window_energies(wave, [60e-9], PERIOD)


def read_wave(order):
    """A read at 60 ns whose clock, enable, wordline and output edges come at the given times in ns."""
    time = numpy.linspace(50e-9, 90e-9, 4001)

    def step(at_ns, rising):
        values = numpy.clip((time - at_ns * 1e-9) / 0.1e-9 + 0.5, 0, 1) * 0.8
        return values if rising else 0.8 - values

    clock, enable, wordline, output = order
    return Waveform({"time": time, "clk": step(clock, True), "ren_b": step(enable, False),
                     "rwl6": step(wordline, True), "q0": step(output, True)})


def test_read_delays_split_the_path():
    parts = model_bench.read_delays(read_wave((60.05, 60.6, 61.3, 65.3)), 60e-9, 0.8, True)
    assert parts == pytest.approx((0.55, 0.7, 4.0), abs=0.01)


def test_read_delays_refuse_edges_out_of_order():
    with pytest.raises(MeasureError):
        model_bench.read_delays(read_wave((60.05, 61.3, 60.6, 65.3)), 60e-9, 0.8, True)


def test_largest_window_takes_the_worst_in_either_order():
    for energies in ((1.2, 1.7), (1.7, 1.2)):
        output = f"window 60.0000 {energies[0]}\nwindow 90.0000 {energies[1]}\nviolations 0\nend\n"
        assert model_bench.largest_window(output, [60e-9, 90e-9]) == pytest.approx(1.7)


@pytest.mark.parametrize("output", [
    "window 60.0000 1.2\nviolations 0\n",
    "window 60.0000 1.2\nviolations 2\nend\n",
    "window 60.0000 1.2\nviolations 0\nend\n",
])
def test_largest_window_fails_on_a_short_or_flagged_run(output):
    with pytest.raises(MeasureError):
        model_bench.largest_window(output, [60e-9, 90e-9])


def test_model_testbench_passes_on_the_case_tables(tmp_path):
    assert model_bench.self_check(tmp_path, TABLES) == 0


def test_model_stops_on_tables_with_an_entry_missing(tmp_path):
    lines = (TABLES).read_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(line for line in lines if not line.startswith("ready_ns")) + "\n")
    with pytest.raises(MeasureError):
        model_bench.self_check(tmp_path, short)


def test_slice_keeps_one_column_and_senses_each_block():
    deck, schedule = slices.slice_deck(3, slices.WRITES, "header.spice", "cells.spice")
    assert "xcol0 " in deck and "xcol1 " not in deck
    for group in slices.SENSED:
        assert f"vsense_{group}_n" in deck
    assert [kind for kind, _, _ in schedule] == ["write"] * 4
    assert "{vdd*1}" in deck.split("vassist0")[1].splitlines()[0]


def test_code_0_slice_changes_each_predecoded_pair_once():
    deck, schedule = slices.slice_deck(0, slices.FULL + slices.ADDRESS_CHANGES, "header.spice", "cells.spice")
    assert len(schedule) == slices.NO_CHANGE + 2
    sources = {line.split()[0]: line for line in deck.splitlines() if line.startswith("va")}
    lower_change = slices.FIRST_EDGE + (slices.LOWER_CHANGE + 1) * PERIOD - slices.SETUP
    upper_change = slices.FIRST_EDGE + (slices.UPPER_CHANGE + 1) * PERIOD - slices.SETUP
    # row 6 to 5 moves A0 and A1, row 5 to 9 moves A2 and A3, and nothing moves after
    for pin, change in (("va0", lower_change), ("va1", lower_change), ("va2", upper_change), ("va3", upper_change)):
        assert f"{change * 1e9:.4f}n" in sources[pin]
    assert f"{lower_change * 1e9:.4f}n" not in sources["va2"]
    assert f"{upper_change * 1e9:.4f}n" not in sources["va0"]
