"""scripts/clock_vm_corners.py, the bench that explains the clock buffer's balance figures (UNMET.md):
the sign and size of the first stage's rise/fall difference, and its VM on the cell's own first stage."""
from __future__ import annotations

import subprocess

import pytest

from cells_support import PY, ROOT, env, load_module

VM = load_module(ROOT / "scripts" / "clock_vm_corners.py")


@pytest.mark.parametrize("vm, sign", [(0.52, 1), (0.48, -1), (0.5, 0)])
def test_first_stage_difference_sign(vm, sign):
    """A switching threshold above the delay threshold makes the rising output late (positive), below it
    the falling one; the size is 2 x (VM - 0.5) x the full ramp: 0.02 x 2 x 1.5 ns / 0.6 = 100 ps."""
    d = VM.first_stage_difference_ps(vm, 0.5, 1.5, 0.6)
    assert (d > 0) - (d < 0) == sign
    assert abs(abs(d) - abs(vm - 0.5) * 2 * 2500) < 1e-9


def test_bench_runs_on_the_clock_buffer(tmp_path):
    p = subprocess.run([PY, str(ROOT / "scripts" / "clock_vm_corners.py"), "--cell", "hv_clkbuf_8", "--work",
                        str(tmp_path)], cwd=ROOT, env=env(), capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    vms = [float(ln.rsplit("=", 1)[1]) for ln in p.stdout.splitlines() if "VM/VDD" in ln]
    assert len(vms) == 2 and all(0.4 < v < 0.6 for v in vms), p.stdout
