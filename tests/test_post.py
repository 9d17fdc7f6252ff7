import numpy
import pytest

import synthetic
from oraassistram import post


def figures(capsys, *args):
    code = post.main(list(args))
    out = capsys.readouterr()
    values = {}
    for line in out.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return code, values, out


def margins(lowest_row, lowest_mv=150.0):
    values = [200.0 + 5 * row for row in range(16)]
    values[lowest_row] = lowest_mv
    return values


@pytest.mark.parametrize("row", [2, 13])
def test_write_margin_takes_the_lowest_cell(tmp_path, capsys, row):
    synthetic.margin_run(tmp_path, margins(row))
    code, values, _ = figures(capsys, "write_margin", "--folder", str(tmp_path))
    assert code == 0
    assert values["margin_mv"] == pytest.approx(150.0, abs=2.0)
    assert values["unwritten_cells"] == 0


def test_write_margin_nbl_rise(tmp_path, capsys):
    synthetic.margin_run(tmp_path, margins(4))
    _, values, _ = figures(capsys, "write_margin", "--folder", str(tmp_path))
    # NBL rises from -0.2 V at 4.5 ns towards -0.17 V at 9 ns; the latest crossing is about 8.2 ns
    assert 10.0 < values["nbl_rise_mv"] < 30.0


def test_write_margin_idle_step_and_floor(tmp_path, capsys):
    synthetic.margin_run(tmp_path, margins(4))
    _, values, _ = figures(capsys, "write_margin", "--folder", str(tmp_path))
    # the written bitline follows NBL, which falls to -0.2 V between the kick and the wordline ramp
    assert values["degree_pct"] == pytest.approx(25.0, abs=0.3)
    assert values["degree_min_pct"] == pytest.approx(25.0, abs=0.3)
    assert values["bitline_min_v"] == pytest.approx(-0.2, abs=0.005)


def test_write_margin_counts_a_cell_that_never_flips(tmp_path, capsys):
    synthetic.margin_run(tmp_path, margins(4), unwritten=(7,))
    code, values, out = figures(capsys, "write_margin", "--folder", str(tmp_path))
    assert code == 0
    assert values["unwritten_cells"] == 1
    assert values["margin_mv"] < 0
    assert "cell 7 did not flip" in out.out


def test_missing_waveform_fails(tmp_path, capsys):
    synthetic.margin_run(tmp_path, margins(4))
    (tmp_path / "write_margin.dat").unlink()
    code, values, out = figures(capsys, "write_margin", "--folder", str(tmp_path))
    assert code != 0
    assert values == {}
    assert "cannot read" in out.err


def supply_run(folder, name, current, events, accesses=()):
    time = numpy.arange(0, 6 * synthetic.PERIOD, synthetic.STEP)
    synthetic.write_log(folder / f"{name}.log", list(accesses), events=events)
    synthetic.write_data(folder / f"{name}.dat", time,
                         {"vdd": numpy.full_like(time, synthetic.VDD), "i(vdd)": current(time)})


def test_standby_current_and_per_bit(tmp_path, capsys):
    supply_run(tmp_path, "standby", lambda t: numpy.where(t > 60e-9, -25.6e-9, -1e-6), {"settled": 90e-9})
    code, values, _ = figures(capsys, "standby", "--folder", str(tmp_path))
    assert code == 0
    assert values["current_na"] == pytest.approx(25.6, rel=0.01)
    assert values["leakage_per_bit_na"] == pytest.approx(0.1, rel=0.01)


def pulses(charges):
    """Supply current with one 1 ns pulse per cycle carrying the given charges (C)."""
    def current(time):
        total = numpy.zeros_like(time)
        for index, charge in enumerate(charges):
            start = (index + 1) * synthetic.PERIOD + 2e-9
            total -= numpy.where((time >= start) & (time < start + 1e-9), charge / 1e-9, 0.0)
        return total
    return current


@pytest.mark.parametrize("charges", [[1.0e-12, 1.5e-12, 1.2e-12], [1.5e-12, 1.0e-12, 1.2e-12]])
def test_write_energy_takes_the_largest_write(tmp_path, capsys, charges):
    accesses = [("write", 6, 0xFFFF if index % 2 == 0 else 0, (index + 1) * synthetic.PERIOD)
                for index in range(3)]
    supply_run(tmp_path, "write_energy", pulses(charges), {"counted_from": 0.0}, accesses)
    code, values, _ = figures(capsys, "write_energy", "--folder", str(tmp_path))
    assert code == 0
    assert values["energy_pj"] == pytest.approx(1.5e-12 * synthetic.VDD * 1e12, rel=0.02)
    assert values["energy_mean_pj"] == pytest.approx(sum(charges) / 3 * synthetic.VDD * 1e12, rel=0.02)


def test_write_energy_without_writes_fails(tmp_path, capsys):
    supply_run(tmp_path, "write_energy", pulses([1e-12]), {"counted_from": 0.0})
    code, _, out = figures(capsys, "write_energy", "--folder", str(tmp_path))
    assert code != 0
    assert "no counted write" in out.err


def test_wake_up_time_from_release_to_settled_read(tmp_path, capsys):
    synthetic.wake_run(tmp_path, access_ns=6.0)
    code, values, _ = figures(capsys, "wake_up", "--folder", str(tmp_path))
    assert code == 0
    # release at 75 ns, CLK at 90 ns, data settled about 6.1 ns later
    assert values["wake_ns"] == pytest.approx(21.1, abs=0.2)
    assert values["lost_bits"] == 0
    assert values["max_wordline_v"] == pytest.approx(0.0, abs=1e-6)


def test_wake_up_counts_each_lost_cell(tmp_path, capsys):
    synthetic.wake_run(tmp_path, lost=((3, 4), (12, 15)))
    _, values, out = figures(capsys, "wake_up", "--folder", str(tmp_path))
    assert values["lost_bits"] == 2
    assert "word 12 bit 15 lost" in out.out


@pytest.mark.parametrize("line", ["xdut.wwl2", "xdut.rwl14"])
def test_wake_up_sees_a_wordline_glitch_on_either_line(tmp_path, capsys, line):
    synthetic.wake_run(tmp_path, glitch=(line, 60e-9, 0.3))
    _, values, _ = figures(capsys, "wake_up", "--folder", str(tmp_path))
    assert values["max_wordline_v"] == pytest.approx(0.3, abs=0.01)


def test_wake_up_ignores_a_wordline_outside_the_quiet_window(tmp_path, capsys):
    synthetic.wake_run(tmp_path, glitch=("xdut.wwl2", 5e-9, 0.3))
    _, values, _ = figures(capsys, "wake_up", "--folder", str(tmp_path))
    assert values["max_wordline_v"] < 0.01


def test_wake_up_with_missing_cells_fails(tmp_path, capsys):
    synthetic.wake_run(tmp_path, cells=200)
    code, values, out = figures(capsys, "wake_up", "--folder", str(tmp_path))
    assert code != 0
    assert "not 256" in out.err


def test_column_write_figures(tmp_path, capsys):
    synthetic.column_run(tmp_path)
    code, values, _ = figures(capsys, "column_write", "--folder", str(tmp_path))
    assert code == 0
    # steps are taken from where the plate has fallen by 1 %, so 1 % of each is already there
    assert values["degree_pct"] == pytest.approx(0.99 * 100 * 0.17 / 0.8, abs=0.05)
    assert values["degree_min_pct"] == pytest.approx(0.99 * 100 * 0.16 / 0.8, abs=0.05)
    assert values["depth_pct"] == pytest.approx(0.99 * 100 * 0.14 / 0.8, abs=0.05)
    assert values["depth_ratio_pct"] == pytest.approx(100 * 0.14 / 0.165, abs=0.5)
    # the floor takes the real writes only, not the deeper masked ones
    assert values["bitline_min_v"] == pytest.approx(0.005 - 0.15, abs=1e-3)
    # read where the plate has fallen by 1 %, so 1.5 mV of the kick is already on the bitline
    assert values["bitline_at_kick_mv"] == pytest.approx(3.5, abs=0.3)
    assert values["disturb_mv"] == pytest.approx(40.0, abs=1.0)
    assert values["flips"] == 0


def test_column_write_ignores_the_plate_dips_ahead_of_the_kick(tmp_path, capsys):
    # every plate line dips by 6 % of VDD 3 ns ahead of the kick, and KICKC, not selected, again with
    # it; the steps are still taken from the start of KICKB's fall
    synthetic.column_run(tmp_path, plate_dip=0.05)
    code, values, _ = figures(capsys, "column_write", "--folder", str(tmp_path))
    assert code == 0
    assert values["degree_pct"] == pytest.approx(0.99 * 100 * 0.17 / 0.8, abs=0.05)
    assert values["bitline_at_kick_mv"] == pytest.approx(3.5, abs=0.3)
    assert values["kick_lead_ns"] == pytest.approx(15.05 - 5.25, abs=0.05)


def test_column_write_order_and_sag(tmp_path, capsys):
    synthetic.column_run(tmp_path)
    code, values, _ = figures(capsys, "column_write", "--folder", str(tmp_path))
    assert code == 0
    # KICKB crosses 50 % 5.25 ns after the edge and CLK falls at 15.05 ns
    assert values["kick_lead_ns"] == pytest.approx(15.05 - 5.25, abs=0.05)
    # the kick lands after the low bitline, so the wordline leads from the kick
    assert values["wen_lead_ns"] == pytest.approx(6.0 - 5.25, abs=0.05)
    assert values["high_sag_pct"] == pytest.approx(100 * 0.1 / 0.8, abs=0.1)


def test_column_write_order_in_either_order(tmp_path, capsys):
    for sags, wordline_ns in (((0.1, 0.06), (6.5, 6.0)), ((0.06, 0.1), (6.0, 6.5))):
        synthetic.column_run(tmp_path, sags=sags, wordline_ns=wordline_ns)
        _, values, _ = figures(capsys, "column_write", "--folder", str(tmp_path))
        assert values["wen_lead_ns"] == pytest.approx(0.75, abs=0.05)
        assert values["high_sag_pct"] == pytest.approx(12.5, abs=0.1)


def test_column_write_wordline_before_the_kick_leads_negative(tmp_path, capsys):
    synthetic.column_run(tmp_path, wordline_ns=(3.0, 3.0))
    _, values, _ = figures(capsys, "column_write", "--folder", str(tmp_path))
    assert values["wen_lead_ns"] == pytest.approx(3.0 - 5.25, abs=0.05)


def test_column_write_without_a_kick_leads_from_the_bitline(tmp_path, capsys):
    synthetic.column_run(tmp_path, kick=False, wordline_ns=(3.0, 3.0))
    _, values, _ = figures(capsys, "column_write", "--folder", str(tmp_path))
    assert "kick_lead_ns" not in values
    # the low bitline falls at 1 ns
    assert values["wen_lead_ns"] == pytest.approx(2.0, abs=0.1)


def test_column_write_picks_the_extreme_steps_in_either_order(tmp_path, capsys):
    for idle, real in (((0.16, 0.17), (0.15, 0.14)), ((0.17, 0.16), (0.14, 0.15))):
        synthetic.column_run(tmp_path, idle_volts=idle, real_volts=real)
        _, values, _ = figures(capsys, "column_write", "--folder", str(tmp_path))
        assert values["degree_pct"] == pytest.approx(0.99 * 21.25, abs=0.05)
        assert values["degree_min_pct"] == pytest.approx(0.99 * 20.0, abs=0.05)
        assert values["depth_pct"] == pytest.approx(0.99 * 17.5, abs=0.05)


def test_column_write_without_a_kick_prints_no_degree(tmp_path, capsys):
    synthetic.column_run(tmp_path, kick=False)
    code, values, _ = figures(capsys, "column_write", "--folder", str(tmp_path))
    assert code == 0
    assert "degree_pct" not in values
    assert values["bitline_min_v"] == pytest.approx(0.005, abs=1e-3)


def test_column_write_counts_flips_and_takes_the_worst_disturb(tmp_path, capsys):
    synthetic.column_run(tmp_path, disturb=((3, 0.02), (12, 0.07)), flipped=(9,))
    _, values, _ = figures(capsys, "column_write", "--folder", str(tmp_path))
    assert values["flips"] == 1
    assert values["disturb_mv"] == pytest.approx(800.0, abs=1.0)


def test_column_write_disturb_in_either_order(tmp_path, capsys):
    synthetic.column_run(tmp_path, disturb=((12, 0.02), (3, 0.07)))
    _, values, _ = figures(capsys, "column_write", "--folder", str(tmp_path))
    assert values["disturb_mv"] == pytest.approx(70.0, abs=1.0)
    synthetic.column_run(tmp_path, disturb=((3, 0.02), (12, 0.07)))
    _, values, _ = figures(capsys, "column_write", "--folder", str(tmp_path))
    assert values["disturb_mv"] == pytest.approx(70.0, abs=1.0)


def test_column_write_reads_the_flattened_names_of_an_extracted_column(tmp_path, capsys):
    synthetic.column_run(tmp_path)
    data = tmp_path / "column_write.dat"
    lines = data.read_text().splitlines()
    header = [name.replace("xdut.xcell", "xdut.xcell").replace(".q", "_q").replace("xwd.", "xwd_")
              for name in lines[0].split()]
    data.write_text("\n".join([" ".join(header)] + lines[1:]) + "\n")
    assert "xdut.xcell5_q" in header
    code, values, _ = figures(capsys, "column_write", "--folder", str(tmp_path))
    assert code == 0
    assert values["disturb_mv"] == pytest.approx(40.0, abs=1.0)
