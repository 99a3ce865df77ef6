"""Without the ihp-sg13g2 kit, the drivers and the tests say nokit."""
import os
import subprocess
import sys

from suhold.kit import ROOT


def _without_kit():
    env = dict(os.environ)
    env["PDK_ROOT"] = "/nonexistent-pdk-root"
    return env


def test_check_without_kit_says_nokit():
    proc = subprocess.run([sys.executable, "-m", "suhold", "check", "su_dynlat_1"], cwd=ROOT,
                          env=_without_kit(), capture_output=True, text=True)
    assert proc.returncode != 0 and "nokit" in proc.stderr


def test_tests_without_kit_fail_with_nokit():
    proc = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           str(ROOT / "tests" / "test_rules.py")], cwd=ROOT, env=_without_kit(),
                          capture_output=True, text=True)
    assert proc.returncode != 0 and "nokit" in proc.stdout
