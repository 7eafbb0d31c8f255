import os
import subprocess

import pytest

from taivar import ngspice

# A kit flip-flop toggled by a clock after a reset: every figure must be the same with and without the clamp.
# Without the reset the operating point may pick either state of the flip-flop.
DECK = """flip-flop under the clamp
.lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vdd vdd 0 1.2
vclock clock 0 pulse(0 1.2 2n 0.1n 0.1n 4.9n 10n)
vreset reset 0 pwl(0 0 1n 0 1.1n 1.2)
xflop q clock qb reset vdd 0 sg13g2_dfrbpq_1
xinverter qb q vdd 0 sg13g2_inv_1
cload q 0 5f
.tran 10p 40n
.control
run
meas tran rise_s when v(q)=0.6 rise=1
meas tran fall_s when v(q)=0.6 fall=1
meas tran mean_v avg v(q) from=0 to=40n
.endc
.end
"""


@pytest.fixture()
def folder(tmp_path):
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")
    if not os.path.isdir(kit):
        pytest.fail(f"the kit is not at {kit}")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {kit}/libs.tech/ngspice/osdi/psp103.osdi\n")
    (tmp_path / "flop.sp").write_text(DECK.format(kit=kit))
    return tmp_path


def simulate(folder, clamp):
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder)}
    if clamp:
        environment["LD_PRELOAD"] = str(ngspice.clamp_library())
    done = subprocess.run(["ngspice", "-b", "flop.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout + done.stderr


def test_the_clamp_changes_no_converged_figure(folder):
    plain = simulate(folder, clamp=False)
    clamped = simulate(folder, clamp=True)
    wanted = ["rise_s", "fall_s", "mean_v"]
    # Iterates limited on the way to a solution move the time points, so figures agree within 10 ppm.
    assert ngspice.check(clamped, wanted) == pytest.approx(ngspice.check(plain, wanted), rel=1e-5)
    assert ngspice.CLAMPED.search(clamped)
    assert not ngspice.CLAMPED.search(plain)


def test_a_missing_clamp_library_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "CLAMP", tmp_path / "missing.so")
    with pytest.raises(ngspice.SimulationError, match="not built"):
        ngspice.clamp_library()
