import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def configured():
    with open(ROOT / "signoff" / "channel.toml", "rb") as file:
        return {entry["patch"] for entry in tomllib.load(file).get("fault", [])}


def test_every_patch_is_a_fault_of_the_configuration_and_every_fault_has_its_patch():
    assert PATCHES
    assert {str(path.relative_to(ROOT)) for path in PATCHES} == configured()


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_the_patch_says_it_is_a_deliberate_test_bug(patch):
    assert patch.read_text().startswith("Deliberate test bug")


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_the_patch_applies_to_the_sources(patch):
    done = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_a_patch_whose_context_is_gone_does_not_apply(tmp_path):
    text = PATCHES[0].read_text()
    lines = text.splitlines(keepends=True)
    context = next(index for index, line in enumerate(lines) if line.startswith(" ") and line.strip())
    lines[context] = " this line is in no source\n"
    broken = tmp_path / "broken.patch"
    broken.write_text("".join(lines))
    done = subprocess.run(["git", "apply", "--check", str(broken)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
