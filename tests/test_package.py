import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "pkg"
SOURCES = [PACKAGE / "hebe_strobe.sv", PACKAGE / "tb_hebe_strobe.sv"]
INCLUDES = ("hebe_strobe_tt.svh", "tb_hebe_strobe_tt.svh")
VERDICTS = ("PASS tb_hebe_strobe", "FAIL tb_hebe_strobe")
# the tt run simulates about 88 us and the unreachable-rate run about 120 us
# the drawn ring tops out near 1110 MHz at tt, so 0.67 leaves 800 MHz out of reach and 700 MHz in
UNREACHABLE = ["+hebe_strobe_band_scale=0.67", "+expect_cal_fail=8"]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the package testbench cannot run")
    return path


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    """The testbench compiled once, with every warning class but timescale, which pll_ctrl leaves to the package."""
    folder = tmp_path_factory.mktemp("package")
    image = folder / "tb_hebe_strobe.vvp"
    result = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-I", str(PACKAGE),
                             "-I", str(ROOT / "rtl"), "-o", str(image)] + [str(path) for path in SOURCES],
                            capture_output=True, text=True)
    output = (result.stdout + result.stderr).strip()
    assert result.returncode == 0, f"iverilog failed:\n{output}"
    assert not output, f"iverilog printed:\n{output}"
    return image


def simulate(image, *plusargs):
    result = subprocess.run([tool("vvp"), "-n", str(image), *plusargs], capture_output=True, text=True,
                            cwd=image.parent)
    output = result.stdout + result.stderr
    verdicts = [line for line in output.splitlines() if line.startswith(VERDICTS)]
    warnings = [line for line in output.splitlines() if "warning" in line.lower()]
    assert len(verdicts) == 1, f"expected one PASS or FAIL line, found {verdicts}:\n{output}"
    assert verdicts[0].startswith("PASS") and result.returncode == 0, \
        f"exit code {result.returncode}, {verdicts[0]}:\n{output}"
    assert not warnings, f"simulator warnings:\n{output}"
    return output


def test_includes_are_generated_from_the_committed_files(tmp_path):
    result = subprocess.run([sys.executable, str(PACKAGE / "generate.py"), "tt", "--out", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for name in INCLUDES:
        assert (tmp_path / name).read_text() == (PACKAGE / name).read_text(), \
            f"pkg/{name} differs from what pkg/generate.py makes now; run it again"


def test_bench_passes_at_every_rate(build):
    output = simulate(build)
    for rate in (500, 600, 700, 800):
        assert f"{rate} MHz: ph0 at" in output, f"no phase check at {rate} MHz:\n{output}"
    assert "cold start to lock" in output and "relock 700 to 800 MHz" in output


def test_unreachable_rate_sets_cal_fail(build):
    output = simulate(build, *UNREACHABLE)
    assert "800 MHz: cal_fail 1, lock 0" in output, output
    for rate in (500, 600, 700):
        assert f"{rate} MHz: locked" in output, f"{rate} MHz did not lock:\n{output}"

