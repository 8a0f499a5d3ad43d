import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
CONFIG = ROOT / "signoff" / "adc_core.toml"
PATCHES = sorted(FAULTS.glob("*.patch"))
FIRST_LINE = re.compile(r"^Deliberate test bug: \S")


def dry_run(patch):
    """patch's answer to applying the file to the tree, changing nothing."""
    program = shutil.which("patch")
    assert program, "the patch program is not on the PATH"
    return subprocess.run([program, "--dry-run", "--batch", "--forward", "-p1", "-i", str(patch)], cwd=ROOT,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)


def configured_patches(path=CONFIG):
    """The patch of every [[fault]] in the configuration and the files it includes."""
    with path.open("rb") as handle:
        table = tomllib.load(handle)
    found = [fault["patch"] for fault in table.get("fault", []) if "patch" in fault]
    included = table.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        found += configured_patches(ROOT / name)
    return found


# THE PLANTED FAULTS

def test_there_are_patches():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_every_patch_applies_to_the_tree(patch):
    ran = dry_run(patch)
    assert ran.returncode == 0, ran.stdout + ran.stderr


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_every_patch_says_it_is_a_test_bug(patch):
    first = patch.read_text().splitlines()[0]
    assert FIRST_LINE.match(first), first


def test_faults_and_patches_correspond_one_to_one():
    configured = configured_patches()
    assert len(configured) == len(set(configured)), configured
    assert sorted(configured) == [str(path.relative_to(ROOT)) for path in PATCHES]


# THE CHECK ITSELF

def hunk(context, removed, added):
    return (
        "Deliberate test bug: made up for the dry-run check.\n\n"
        "--- a/fogsize/cells.py\n+++ b/fogsize/cells.py\n@@ -1,3 +1,3 @@\n"
        f" {context[0]}\n-{removed}\n+{added}\n {context[1]}\n"
    )


def test_a_sound_patch_passes_the_dry_run(tmp_path):
    first, second, third = (ROOT / "fogsize" / "cells.py").read_text().splitlines()[:3]
    path = tmp_path / "sound.patch"
    path.write_text(hunk((first, third), second, "from pathlib import PurePath"))
    ran = dry_run(path)
    assert ran.returncode == 0, ran.stdout + ran.stderr


@pytest.mark.parametrize("garble", ["lines", "cut"])
def test_a_garbled_patch_fails_the_dry_run(tmp_path, garble):
    first, second, third = (ROOT / "fogsize" / "cells.py").read_text().splitlines()[:3]
    text = hunk((first, third), second, "from pathlib import PurePath")
    if garble == "lines":
        text = text.replace(f"-{second}\n", f"-{second} as Folder\n")
    else:
        text = text[:text.index(f"-{second}\n")]
    path = tmp_path / "garbled.patch"
    path.write_text(text)
    ran = dry_run(path)
    assert ran.returncode != 0, ran.stdout + ran.stderr
    assert not (ROOT / "fogsize" / "cells.py.rej").exists()
