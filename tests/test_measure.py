import numpy
import pytest

from oraassistram import MeasureError, measure
from oraassistram.waveform import crossings, read_wrdata

VDD = 0.8
TIME = numpy.linspace(0, 20e-9, 4001)


def wordline_ramp(start, slope=0.2e9):
    return numpy.clip((TIME - start) * slope, 0, VDD)


def flipping_cell(flip_time, width=0.2e-9):
    q = VDD * numpy.clip(0.5 + (TIME - flip_time) / width, 0, 1)
    return q, VDD - q


def test_write_trip_reads_the_wordline_at_the_crossing():
    wordline = wordline_ramp(5e-9)
    q, qb = flipping_cell(7e-9)
    margin, flip = measure.write_trip(TIME, wordline, q, qb, VDD, 1e-9, 15e-9)
    assert flip == pytest.approx(7e-9, abs=5e-12)
    assert margin == pytest.approx(VDD - 0.4, abs=1e-3)


def test_write_trip_catches_the_opposite_flip_direction():
    wordline = wordline_ramp(5e-9)
    qb, q = flipping_cell(8e-9)
    margin, _ = measure.write_trip(TIME, wordline, q, qb, VDD, 1e-9, 15e-9)
    assert margin == pytest.approx(0.2, abs=1e-3)


def test_write_trip_without_flip_returns_none():
    wordline = wordline_ramp(5e-9)
    q = numpy.full_like(TIME, VDD)
    assert measure.write_trip(TIME, wordline, q, VDD - q, VDD, 1e-9, 15e-9) == (None, None)


def test_write_trip_without_ramp_fails():
    q, qb = flipping_cell(7e-9)
    with pytest.raises(MeasureError):
        measure.write_trip(TIME, numpy.zeros_like(TIME), q, qb, VDD, 1e-9, 15e-9)


def test_rise_after_minimum_sees_the_sign():
    node = numpy.interp(TIME, [0, 4e-9, 5e-9, 20e-9], [0, 0, -0.2, -0.15])
    assert measure.rise_after_minimum(TIME, node, 3e-9, 20e-9) == pytest.approx(0.05, abs=1e-4)


def clock_edge(rise):
    return VDD * numpy.clip((TIME - rise) / 0.1e-9 + 0.5, 0, 1)


def output(change, old, new):
    return VDD * (old + (new - old) * numpy.clip((TIME - change) / 0.2e-9 + 0.5, 0, 1))


def test_read_access_picks_the_slowest_bit_in_either_order():
    clk = clock_edge(2e-9)
    fast, slow = output(4e-9, 0, 1), output(8e-9, 1, 0)
    for outputs, word in (([fast, slow], 0b01), ([slow, fast], 0b10)):
        delay, wrong, changes = measure.read_access(TIME, clk, outputs, word, VDD, 2e-9, 30e-9 / 2)
        assert delay == pytest.approx(6.08e-9, abs=0.02e-9)
        assert wrong == []
        assert changes == 1


def test_read_access_counts_a_wrong_bit_and_a_double_change():
    clk = clock_edge(2e-9)
    wrong_way = output(4e-9, 0, 1)
    glitch = numpy.maximum(output(4e-9, 0, 1) - output(6e-9, 0, 1), 0)
    delay, wrong, changes = measure.read_access(TIME, clk, [wrong_way, glitch], 0b00, VDD, 2e-9, 15e-9)
    assert wrong == [0]
    assert changes == 2


def test_read_access_without_clock_edge_fails():
    with pytest.raises(MeasureError):
        measure.read_access(TIME, numpy.zeros_like(TIME), [output(4e-9, 0, 1)], 1, VDD, 2e-9, 15e-9)


def test_supply_energy_of_a_known_pulse():
    voltage = numpy.full_like(TIME, VDD)
    current = numpy.where((TIME > 5e-9) & (TIME < 7e-9), -1e-3, 0.0)
    energy = measure.supply_energy(TIME, voltage, current, 2e-9, 12e-9)
    assert energy == pytest.approx(VDD * 1e-3 * 2e-9, rel=0.01)
    assert measure.supply_energy(TIME, voltage, -current, 2e-9, 12e-9) == pytest.approx(-energy)


def test_energy_window_outside_waveform_fails():
    with pytest.raises(MeasureError):
        measure.supply_energy(TIME, TIME, TIME, 10e-9, 30e-9)


def test_mean_current_of_a_step():
    current = numpy.where(TIME > 10e-9, -30e-9, -10e-9)
    assert measure.mean_current(TIME, current, 0, 20e-9) == pytest.approx(20e-9, rel=0.01)


def test_disturb_finds_the_largest_excursion_in_either_order():
    small = numpy.interp(TIME, [0, 5e-9, 6e-9, 20e-9], [VDD, VDD, VDD - 0.02, VDD])
    large = numpy.interp(TIME, [0, 5e-9, 6e-9, 20e-9], [0, 0, 0.07, 0])
    assert measure.disturb(TIME, [small, large], 1e-9, 20e-9) == pytest.approx(0.07, abs=1e-4)
    assert measure.disturb(TIME, [large, small], 1e-9, 20e-9) == pytest.approx(0.07, abs=1e-4)


def test_stored_bit_follows_q():
    q, qb = flipping_cell(7e-9)
    assert measure.stored_bit(TIME, q, qb, 5e-9) == 0
    assert measure.stored_bit(TIME, q, qb, 9e-9) == 1


def test_crossings_keep_direction():
    values = numpy.interp(TIME, [0, 5e-9, 10e-9, 15e-9], [0, 1, 0, 1])
    assert len(crossings(TIME, values, 0.5, +1)) == 2
    assert len(crossings(TIME, values, 0.5, -1)) == 1


def test_wrdata_reader_rejects_bad_files(tmp_path):
    path = tmp_path / "bench.dat"
    path.write_text("time v(a)\n0 1\n1e-9 1\n")
    wave = read_wrdata(path)
    assert list(wave["a"]) == [1.0, 1.0]
    with pytest.raises(MeasureError):
        wave["b"]
    path.write_text("time v(a)\n0 1\n1e-9\n")
    with pytest.raises(MeasureError, match="line 3"):
        read_wrdata(path)
    path.write_text("v(a) time\n0 1\n1e-9 1\n")
    with pytest.raises(MeasureError, match="header"):
        read_wrdata(path)
    path.write_text("time v(a)\n0 nan\n1e-9 1\n")
    with pytest.raises(MeasureError, match="finite"):
        read_wrdata(path)
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "missing.dat")
