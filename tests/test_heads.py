import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def heads(tmp_path, *flags):
    gds = str(tmp_path / "unit.gds")
    subprocess.run([PYTHON_EXE, os.path.join(ROOT, "tests", "cases", "heads_unit.py"), gds, *flags], check=True)
    return subprocess.run([PYTHON_EXE, os.path.join(ROOT, "layout", "heads.py"), gds],
                          capture_output=True, text=True)


@pytest.fixture(autouse=True)
def needs_klayout():
    # a missing layout Python is a failure here, not a skip
    assert os.path.exists(PYTHON_EXE), f"no Python with klayout at {PYTHON_EXE}"


def test_contacted_unit_passes(tmp_path):
    result = heads(tmp_path)
    assert result.returncode == 0
    assert "2 of 2 resistor heads contacted" in result.stdout


def test_open_head_fails_and_is_placed(tmp_path):
    result = heads(tmp_path, "open")
    assert result.returncode == 1
    assert "1 of 2 resistor heads contacted" in result.stdout
    assert "at 0.000, 10.000 um" in result.stdout


def test_missing_layout_fails(tmp_path):
    result = subprocess.run([PYTHON_EXE, os.path.join(ROOT, "layout", "heads.py"), str(tmp_path / "none.gds")],
                            capture_output=True, text=True)
    assert result.returncode != 0
