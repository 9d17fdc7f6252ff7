import pytest

from oraassistram import plots
from oraassistram.characteristics import InputError

STAMP = "command signoff sim signoff/oraassistram.toml standby --corner tt --at vdd=1.2\ncommit 0123456789abcdef\n"
VALUES = "row,where,value,unit,netlist\nstandby_current,tt temp=-40.0 vdd=1.2,2.5,nA,schematic\n"


def run_folder(tmp_path, stamp=STAMP, values=VALUES):
    if stamp is not None:
        (tmp_path / "standby.run").write_text(stamp)
    spec = tmp_path / "standby" / "spec"
    spec.mkdir(parents=True)
    if values is not None:
        (spec / "values.csv").write_text(values)
    return tmp_path


def test_run_reads_its_stamp_and_figures(tmp_path):
    run = plots.Run(str(run_folder(tmp_path)), "standby")
    assert run.commit == "0123456"
    assert run.changed == []
    (figure,) = run.figures("standby_current")
    assert figure["temp"] == -40.0 and figure["value"] == 2.5


def test_changed_files_reach_the_caption(tmp_path):
    run = plots.Run(str(run_folder(tmp_path, stamp=STAMP + "changed  M spice/header.spice\n")), "standby")
    assert run.source() == "commit 0123456 with uncommitted changes to spice/header.spice"


@pytest.mark.parametrize("stamp", [None, "commit 0123456\n", STAMP + "note rerun\n", "command \ncommit 0123456\n"])
def test_bad_stamp_fails(tmp_path, stamp):
    with pytest.raises(InputError):
        plots.Run(str(run_folder(tmp_path, stamp=stamp)), "standby")


@pytest.mark.parametrize("values", [None, "row,where,value\n", VALUES.replace("2.5", "n/a"),
                                    VALUES.replace("tt temp", "hot temp")])
def test_bad_values_fail(tmp_path, values):
    with pytest.raises(InputError):
        plots.Run(str(run_folder(tmp_path, values=values)), "standby")


def test_missing_row_fails(tmp_path):
    run = plots.Run(str(run_folder(tmp_path)), "standby")
    with pytest.raises(InputError):
        run.figures("leakage_per_bit")


def test_missing_runs_fail_without_output(tmp_path):
    output = tmp_path / "doc"
    output.mkdir()
    assert plots.main([str(tmp_path / "runs"), str(output)]) == 2
    assert not (output / "figures.rst").exists()
