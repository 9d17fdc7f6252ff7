import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).parent.parent


def test_every_planted_fault_still_applies(tmp_path):
    patches = sorted((ROOT / "tests" / "faults").glob("*.patch"))
    assert patches, "no planted fault found"
    for folder in ("spice", "layout", "rtl"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    for patch in patches:
        assert patch.read_text().lower().startswith("deliberate test bug"), f"{patch.name} must say so first"
        result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                                capture_output=True, text=True)
        assert result.returncode == 0, f"{patch.name} no longer applies: {result.stdout}"
