import shutil
import subprocess

import pytest

from piers import spice
from piers.bench import trnoise

ROOT = spice.ROOT
NOISE_LIMIT = 0.3  # LSB rms, the specification's noise row


def patched(tmp_path, patch):
    for folder in ("netlists", "piers"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return tmp_path / "netlists" / "strongarm.spice"


def worst_noise(schematic, folder):
    return max(trnoise.noise_figures(corner, folder, schematic)["noise_lsb"] for corner in spice.corners().values())


def test_shrunk_pair_fails_the_noise_row_on_the_schematic(tmp_path):
    assert worst_noise(patched(tmp_path, "comparator_pair_shrunk.patch"), tmp_path / "runs") > NOISE_LIMIT


@pytest.mark.xfail(strict=True, reason="listed miss: a quarter-width tail starves the pair, which raises gm/I and "
                                       "lengthens the integration, so the noise falls (0.165 LSB at ss_hot on "
                                       "the schematic against 0.203 LSB nominal) and the fault is not caught")
def test_shrunk_tail_fails_the_noise_row_on_the_schematic(tmp_path):
    assert worst_noise(patched(tmp_path, "comparator_tail_shrunk.patch"), tmp_path / "runs") > NOISE_LIMIT


@pytest.mark.xfail(strict=True, reason="listed miss: a tail at the kit's 0.13 um minimum length, still 1 um wide, "
                                       "draws about 1.7 times the current and lowers gm/I of the pair from 18.6 "
                                       "to 15.5 /V at tt, but the noise goes as 1/sqrt(gm/I), so the worst corner "
                                       "stays at 0.201 LSB (ss_hot, schematic) against 0.203 LSB nominal and the "
                                       "fault is not caught")
def test_short_tail_fails_the_noise_row_on_the_schematic(tmp_path):
    assert worst_noise(patched(tmp_path, "comparator_tail_short.patch"), tmp_path / "runs") > NOISE_LIMIT
