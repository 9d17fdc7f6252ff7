import pytest

from oraassistram import budget


def tables(path, skip=None):
    lines = ["# tables", "vdd -1 0.8", "predecode_lower -1 0.02", "predecode_upper -1 0.01",
             "address_toggle -1 0.005"]
    for code in budget.CODES:
        values = {"control_write": 0.2, "decoder_write": 0.03, "assist_write": 0.1 * code, "power_write": 0.006,
                  "latch_static": 0.001, "latch_toggle": 0.004, "column_flip_1": 0.04, "column_flip_0": 0.03,
                  "column_keep": 0.02}
        lines += [f"{name} {code} {value}" for name, value in values.items() if (name, code) != skip]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_word_write_sums_each_block(tmp_path, capsys):
    assert budget.main([str(tables(tmp_path / "tables.txt"))]) == 0
    rows = {line.split()[0]: [float(value) for value in line.split()[1:]]
            for line in capsys.readouterr().out.splitlines()[1:]}
    assert rows["columns"][3] == pytest.approx(8 * 0.07)
    assert rows["plates"] == pytest.approx([0.0, 0.1, 0.2, 0.3])
    assert rows["latches"][0] == pytest.approx(22 * 0.001 + 16 * 0.004)
    assert rows["address"] == pytest.approx([0.045] * 4)
    assert rows["total"][2] == pytest.approx(0.56 + 0.2 + 0.2 + 0.03 + 0.045 + 0.086 + 0.006)


def test_missing_entry_fails(tmp_path, capsys):
    assert budget.main([str(tables(tmp_path / "tables.txt", skip=("column_flip_0", 2)))]) == 2
    assert "column_flip_0 at code 2" in capsys.readouterr().err


def test_garbled_line_fails(tmp_path, capsys):
    path = tables(tmp_path / "tables.txt")
    path.write_text(path.read_text() + "control_write three 0.2\n")
    assert budget.main([str(path)]) == 2
    assert budget.main([str(tmp_path / "none.txt")]) == 2
