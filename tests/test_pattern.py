import synthetic
from oraassistram import pattern


def run(folder, capsys):
    code = pattern.main([str(folder / "pattern.log"), str(folder / "pattern.dat")])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figure(text, name):
    for line in text.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed")


def test_correct_pattern_has_no_error(tmp_path, capsys):
    synthetic.pattern_run(tmp_path)
    code, out, _ = run(tmp_path, capsys)
    assert code == 0
    assert figure(out, "errors") == 0
    assert "32 reads, 512 bits compared" in out
    assert 6.0 <= figure(out, "slowest_read_ns") <= 6.2


def test_swapped_bit_is_one_error_named(tmp_path, capsys):
    synthetic.pattern_run(tmp_path, flip=(21, 6))
    code, out, _ = run(tmp_path, capsys)
    assert code == 0
    assert figure(out, "errors") == 1
    assert "read 21 word 5 bit 6 expected 1 read 0" in out


def test_slowest_read_is_picked_in_either_order(tmp_path, capsys):
    synthetic.pattern_run(tmp_path, slow={3: 9.0, 20: 7.0})
    _, out, _ = run(tmp_path, capsys)
    assert 9.0 <= figure(out, "slowest_read_ns") <= 9.2
    synthetic.pattern_run(tmp_path, slow={3: 7.0, 20: 9.0})
    _, out, _ = run(tmp_path, capsys)
    assert 9.0 <= figure(out, "slowest_read_ns") <= 9.2


def test_truncated_log_fails(tmp_path, capsys):
    synthetic.pattern_run(tmp_path)
    lines = (tmp_path / "pattern.log").read_text().splitlines()
    (tmp_path / "pattern.log").write_text("\n".join(lines[:40]) + "\n")
    code, out, err = run(tmp_path, capsys)
    assert code != 0
    assert "truncated" in err
    assert "errors =" not in out


def test_truncated_waveform_fails(tmp_path, capsys):
    synthetic.pattern_run(tmp_path)
    lines = (tmp_path / "pattern.dat").read_text().splitlines()
    (tmp_path / "pattern.dat").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    code, out, err = run(tmp_path, capsys)
    assert code != 0
    assert "truncated" in err
    assert "errors =" not in out


def test_garbled_waveform_fails(tmp_path, capsys):
    synthetic.pattern_run(tmp_path)
    lines = (tmp_path / "pattern.dat").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 3)
    (tmp_path / "pattern.dat").write_text("\n".join(lines) + "\n")
    code, _, err = run(tmp_path, capsys)
    assert code != 0
    assert "line 101" in err


def test_missing_files_fail(tmp_path, capsys):
    code, out, err = run(tmp_path, capsys)
    assert code != 0
    assert "cannot read" in err
