import math
import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

from layout import rules

SCRIPT = pathlib.Path(rules.__file__)


class Sketch:
    def __init__(self, name="column"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))
        return self

    def tie(self, left, bottom, right, top):
        return self.box(rules.ACTIV, left, bottom, right, top).box(rules.PSD, left, bottom, right, top)

    def nplus(self, left, bottom, right, top):
        return self.box(rules.ACTIV, left, bottom, right, top)

    def save(self, folder):
        path = folder / "column.gds"
        self.layout.write(str(path))
        return path


def run(capsys, path, *options):
    code = rules.main([str(path), *options])
    out = capsys.readouterr()
    print(out.out, out.err)
    return code, out


def latchup(out):
    line = re.search(r"^LU\.b: (\d+) violations, (.*)$", out.out, re.M)
    distance = re.search(r"distance ([\d.]+) um", line.group(2))
    return int(line.group(1)), float(distance.group(1)) if distance else None


def wide(out):
    line = re.search(r"^wide-line space: (\d+) violations, (.*)$", out.out, re.M)
    worst = re.search(r"worst ([\d.]+) um", line.group(2))
    return int(line.group(1)), float(worst.group(1)) if worst else None


# LU.b

@pytest.mark.parametrize("reach, code", [(19.9, 0), (20.1, 1)])
def test_nplus_along_a_tie(tmp_path, capsys, reach, code):
    path = Sketch().tie(0, 0, 1, 1).nplus(1.5, 0, 1 + reach, 1).save(tmp_path)
    result, out = run(capsys, path)
    assert result == code
    assert latchup(out) == (code, pytest.approx(reach, abs=0.002))
    assert ("beyond 20 um of every substrate tie" in out.out) == bool(code)


@pytest.mark.parametrize("reach, code", [(19.9, 0), (20.1, 1)])
def test_nplus_diagonal_to_a_tie_uses_true_distance(tmp_path, capsys, reach, code):
    corner = 1 + reach / math.sqrt(2)
    path = Sketch().tie(0, 0, 1, 1).nplus(1.5, 1.5, corner, corner).save(tmp_path)
    result, out = run(capsys, path)
    assert result == code
    assert latchup(out) == (code, pytest.approx(reach, abs=0.003))


def test_nplus_in_a_well_needs_no_tie(tmp_path, capsys):
    path = Sketch().nplus(0, 0, 2, 2).box(rules.NWELL, -1, -1, 3, 3).save(tmp_path)
    result, out = run(capsys, path)
    assert result == 0
    assert "no N+ outside an n-well" in out.out


def test_pplus_in_a_well_is_no_tie(tmp_path, capsys):
    sketch = Sketch().nplus(0, 0, 2, 2).tie(4, 0, 6, 2).box(rules.NWELL, 3, -1, 7, 3)
    result, out = run(capsys, sketch.save(tmp_path))
    assert result == 1
    assert "no substrate tie at all" in out.out


def test_nplus_in_the_middle_of_a_tie_ring(tmp_path, capsys):
    sketch = Sketch().tie(0, 0, 60, 1).tie(0, 59, 60, 60).tie(0, 0, 1, 60).tie(59, 0, 60, 60)
    result, out = run(capsys, sketch.nplus(25, 25, 35, 35).save(tmp_path))
    assert result == 1
    assert latchup(out) == (1, pytest.approx(29.0, abs=0.003))


def test_nplus_under_an_nsd_block_is_no_nplus(tmp_path, capsys):
    sketch = Sketch().tie(0, 0, 1, 1).nplus(40, 0, 42, 2).box(rules.NSD_BLOCK, 39, -1, 43, 3)
    result, _ = run(capsys, sketch.save(tmp_path))
    assert result == 0


# wide-line space

def metal_pair(layer, width, length, gap, neighbour_width=0.16, neighbour_length=3.0):
    sketch = Sketch().tie(-10, -10, -9, -9)
    sketch.box(layer, 0, 0, width, length)
    return sketch.box(layer, width + gap, -1, width + gap + neighbour_width, neighbour_length - 1)


@pytest.mark.parametrize("gap, code", [(0.23, 0), (0.21, 1)])
def test_metal1_wide_line(tmp_path, capsys, gap, code):
    result, out = run(capsys, metal_pair(rules.METAL1, 0.31, 1.2, gap).save(tmp_path))
    assert result == code
    assert wide(out) == (code, pytest.approx(gap, abs=1e-6))
    assert ("M1.e: space 0.210 um" in out.out) == bool(code)


def test_metal1_narrow_line_needs_no_extra_space(tmp_path, capsys):
    result, out = run(capsys, metal_pair(rules.METAL1, 0.3, 3.0, 0.19).save(tmp_path))
    assert result == 0
    assert "M1.e: no Metal1 wider than 0.3 um" in out.out


def test_metal1_short_run_needs_no_extra_space(tmp_path, capsys):
    result, out = run(capsys, metal_pair(rules.METAL1, 0.31, 0.9, 0.19).save(tmp_path))
    assert result == 0
    assert wide(out)[0] == 0


def test_two_wide_lines(tmp_path, capsys):
    sketch = metal_pair(rules.METAL1, 0.4, 2.0, 0.21, neighbour_width=0.4)
    result, out = run(capsys, sketch.save(tmp_path))
    assert result == 1
    assert wide(out) == (1, pytest.approx(0.21, abs=1e-6))


@pytest.mark.parametrize("start, code", [(0.0, 1), (3.5, 0)])
def test_line_that_narrows(tmp_path, capsys, start, code):
    sketch = Sketch().tie(-10, -10, -9, -9).box(rules.METAL1, 0, 0, 3, 0.5).box(rules.METAL1, 3, 0, 6, 0.2)
    sketch.box(rules.METAL1, 0.5, 0.7, 1.2, 2).box(rules.METAL1, start, -0.37, start + 2.5, -0.21)
    result, out = run(capsys, sketch.save(tmp_path))
    assert result == code
    assert wide(out)[0] == code


@pytest.mark.parametrize("layer", [rules.METAL2, rules.METAL3, rules.METAL4, rules.METAL5])
@pytest.mark.parametrize("gap, code", [(0.25, 0), (0.23, 1)])
def test_upper_metal_wide_line(tmp_path, capsys, layer, gap, code):
    result, out = run(capsys, metal_pair(layer, 0.4, 2.0, gap, neighbour_width=0.2).save(tmp_path))
    assert result == code
    assert wide(out) == (code, pytest.approx(gap, abs=1e-6))


def test_metal2_line_of_exactly_the_width_is_narrow(tmp_path, capsys):
    result, _ = run(capsys, metal_pair(rules.METAL2, 0.39, 3.0, 0.22, neighbour_width=0.2).save(tmp_path))
    assert result == 0


@pytest.mark.parametrize("layer", [rules.METAL1, rules.METAL3])
@pytest.mark.parametrize("gap, code", [(0.61, 0), (0.59, 1)])
def test_ten_micron_line(tmp_path, capsys, layer, gap, code):
    result, out = run(capsys, metal_pair(layer, 10.5, 12.0, gap, neighbour_width=0.5, neighbour_length=14.0)
                      .save(tmp_path))
    assert result == code
    assert wide(out)[0] == code
    assert (".f: space 0.590 um" in out.out) == bool(code)


def test_ten_micron_line_over_a_short_run(tmp_path, capsys):
    sketch = metal_pair(rules.METAL1, 10.5, 9.9, 0.59, neighbour_width=0.5, neighbour_length=14.0)
    result, _ = run(capsys, sketch.save(tmp_path))
    assert result == 0


@pytest.mark.parametrize("gap, code", [(5.1, 0), (4.9, 1)])
def test_topmetal2_wide_line(tmp_path, capsys, gap, code):
    sketch = metal_pair(rules.TOPMETAL2, 5.5, 60.0, gap, neighbour_width=2.0, neighbour_length=62.0)
    result, out = run(capsys, sketch.save(tmp_path))
    assert result == code
    assert wide(out) == (code, pytest.approx(gap, abs=1e-6))


def test_topmetal2_wide_line_in_an_inductor(tmp_path, capsys):
    sketch = metal_pair(rules.TOPMETAL2, 5.5, 60.0, 4.9, neighbour_width=2.0, neighbour_length=62.0)
    result, _ = run(capsys, sketch.box(rules.IND, -1, -2, 7, 62).save(tmp_path))
    assert result == 0


# unusable input

def test_missing_gds_fails(tmp_path, capsys):
    result, out = run(capsys, tmp_path / "column.gds")
    assert result != 0
    assert "does not exist" in out.err


def test_empty_gds_fails(tmp_path, capsys):
    path = tmp_path / "column.gds"
    path.write_bytes(b"")
    result, out = run(capsys, path)
    assert result != 0
    assert "is empty" in out.err


def test_unreadable_gds_fails(tmp_path, capsys):
    path = tmp_path / "column.gds"
    path.write_bytes(b"this is no layout\n" * 8)
    result, out = run(capsys, path)
    assert result != 0
    assert "can't be read" in out.err


def test_missing_top_cell_fails(tmp_path, capsys):
    path = Sketch().tie(0, 0, 1, 1).save(tmp_path)
    result, out = run(capsys, path, "--cell", "row_decoder")
    assert result != 0
    assert "has no cell row_decoder" in out.err


def test_several_top_cells_need_a_name(tmp_path, capsys):
    sketch = Sketch().tie(0, 0, 1, 1)
    sketch.layout.create_cell("row_decoder")
    result, out = run(capsys, sketch.save(tmp_path))
    assert result != 0
    assert "needs --cell" in out.err


def test_layout_without_active_fails(tmp_path, capsys):
    result, out = run(capsys, Sketch().box(rules.METAL1, 0, 0, 1, 1).save(tmp_path))
    assert result != 0
    assert "has no active area" in out.err


def test_command_line_exit_codes(tmp_path):
    good = Sketch().tie(0, 0, 1, 1).nplus(2, 0, 4, 1).save(tmp_path)
    passed = subprocess.run([sys.executable, str(SCRIPT), str(good), "--cell", "column"], capture_output=True,
                            text=True)
    print(passed.stdout, passed.stderr)
    assert passed.returncode == 0
    assert "rules: pass" in passed.stdout
    missing = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.gds")], capture_output=True, text=True)
    assert missing.returncode != 0
