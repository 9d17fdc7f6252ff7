import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).parent.parent


def test_committed_netlists_and_benches_match_their_generators(tmp_path):
    for script, outputs in (("spice/generate_top.py", ["spice/oraassistram.spice"]),
                            ("benches/generate.py", ["benches/pattern.sp", "benches/pattern_burst.sp",
                                                     "benches/read_access.sp", "benches/write_energy.sp",
                                                     "benches/wake_up.sp", "benches/standby.sp",
                                                     "benches/column_write.sp"])):
        committed = {name: (ROOT / name).read_text() for name in outputs}
        copy = tmp_path / pathlib.Path(script).parent.name
        copy.mkdir(exist_ok=True)
        (copy / pathlib.Path(script).name).write_text((ROOT / script).read_text())
        subprocess.run([sys.executable, str(copy / pathlib.Path(script).name)], check=True, capture_output=True)
        for name, text in committed.items():
            assert (copy / pathlib.Path(name).name).read_text() == text, f"{name} differs from its generator's output"
