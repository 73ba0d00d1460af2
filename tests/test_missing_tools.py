# Tests that need a missing kit or tool fail

import os
import subprocess
import sys

import pytest

from conftest import ROOT
from ixtrap import kit as kits


def run_pytest(test, **environment):
    """One test in a fresh pytest with some variables of the environment replaced."""
    command = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", test]
    print(f"running {test} with {environment}")
    result = subprocess.run(command, cwd=ROOT, env=dict(os.environ, **environment), capture_output=True, text=True,
                            timeout=300)
    output = result.stdout + result.stderr
    print(output[-2000:])
    return result.returncode, output


def test_missing_kit_fails_and_names_the_folder(tmp_path):
    code, output = run_pytest("tests/test_opensta.py::test_written_deck_is_read_and_checked", PDK_ROOT=str(tmp_path))
    assert code == 1
    assert "ihp-sg13g2" in output and str(tmp_path) in output
    assert "1 error" in output and "skipped" not in output


def test_missing_opensta_fails(tmp_path):
    code, output = run_pytest("tests/test_opensta.py::test_opensta_warning_fails_the_export", PATH=str(tmp_path))
    assert code == 1
    assert "OpenSTA is needed and 'sta' is not on PATH" in output and str(tmp_path) in output
    assert "1 error" in output and "skipped" not in output


def test_missing_ngspice_fails(tmp_path):
    code, output = run_pytest("tests/test_paths.py::test_measurements_against_a_hand_calculation", PATH=str(tmp_path))
    assert code == 1
    assert "ngspice is needed and 'ngspice' is not on PATH" in output and str(tmp_path) in output
    assert "1 error" in output and "skipped" not in output


def test_unset_pdk_root_is_an_error(monkeypatch, tmp_path):
    # A kit tree in the working folder must not stand in for an unset PDK_ROOT
    for name in ("libs.tech/ngspice/.spiceinit", "libs.tech/ngspice/models/cornerMOSlv.lib"):
        (tmp_path / "ihp-sg13g2" / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / "ihp-sg13g2" / name).write_text("")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(kits.KitError, match="PDK_ROOT is not set"):
        print(f"found {kits.find()} with PDK_ROOT unset")
