"""Fault patches of the sign-off runs."""

import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT

FAULTS = [(config.name, fault) for config in sorted((ROOT / "signoff").glob("*.toml"))
          for fault in tomllib.loads(config.read_text()).get("fault", [])]


def test_the_sign_off_runs_list_the_faults_of_every_part():
    names = {fault["name"] for _, fault in FAULTS}
    assert {"guard_ring_removed", "dummy_removed", "dummy_removed_diffpair", "centroid_broken",
            "comparator_half_w", "msb_unit_removed", "spike_counter_both_edges", "ring_implant_short",
            "spike_counter_both_edges_cosim"} <= names


@pytest.mark.parametrize("config, fault", FAULTS, ids=[fault["name"] for _, fault in FAULTS])
def test_patch_says_what_it_is_and_applies_without_fuzz(config, fault):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    path = ROOT / fault["patch"]
    assert path.read_text().startswith("Deliberate test bug:"), path
    print(f"{config}: dry run of {path.name}", flush=True)
    result = subprocess.run(["patch", "--dry-run", "-p1", "-F0", "-s", "-i", str(path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
