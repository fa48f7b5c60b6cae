"""First conversion after power-up: the WAKE length read from a controller build."""
import shutil
import subprocess

import pytest

from beard import first_conversion, spice


@pytest.mark.parametrize("clocks", [1000, 80000, 123457])
def test_wake_clocks_of_a_build(tmp_path, clocks):
    print(f"a controller built with WAKE_CLOCKS={clocks} reads back the same")
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is needed to build the controller")
    build = tmp_path / "controller"
    subprocess.run(["iverilog", "-g2012", f"-Pbeard_ctrl.WAKE_CLOCKS={clocks}", "-o", str(build),
                    str(spice.ROOT / "rtl/beard_ctrl.sv")], check=True)
    assert first_conversion.wake_clocks(build) == clocks


def test_wake_clocks_missing_fails(tmp_path):
    print("a file without the parameter is refused")
    path = tmp_path / "controller"
    path.write_text("#! vvp\n:module beard_ctrl\n")
    with pytest.raises(spice.SimulationError):
        first_conversion.wake_clocks(path)
