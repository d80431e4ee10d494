import os
import subprocess
import sys

from tables import write_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_offset_post(folder, iref, vmid, vout):
    write_table(folder / "guards.dat", ["v-sweep", "guard_iref", "guard_vdd", "guard_vmid", "guard_tia"],
                [[0, iref, 1.8, vmid, vmid]])
    write_table(folder / "offset.dat", ["v-sweep", "vout"], [[0.0, vout]])
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), "offset"],
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def test_voided_run_exits_nonzero(tmp_path):
    result = run_offset_post(tmp_path, 1e-9, 0.1, 0.001)
    assert result.returncode != 0
    assert "vos_in_mv" not in result.stdout


def test_valid_run_prints_its_figure(tmp_path):
    result = run_offset_post(tmp_path, 10e-6, 0.9, 0.012)
    assert result.returncode == 0
    assert "vos_in_mv = 1.2\n" in result.stdout


def test_post_without_its_data_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), "noise"],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0
