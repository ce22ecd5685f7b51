import shutil

import numpy as np
import pytest

from wakto import model
from wakto.model import ModelError
from wakto.ngspice import ROOT

TYPICAL = ROOT / "model" / "typical.params"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                reason="Icarus Verilog is not installed")


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


@pytest.mark.parametrize("ratio, planted", [(32, 200e-12), (31, -200e-12)])
def test_a_planted_step_starts_exact_and_is_pulled_in(image, tmp_path, ratio, planted):
    params = model.read_params(TYPICAL)
    errors = model.step(tmp_path, image, TYPICAL, params, ratio, 27.0, planted, 60)
    assert errors[0] == pytest.approx(planted, abs=1e-15)
    # the proportional path corrects towards zero from the first cycle on, never past the step
    assert np.sign(errors[1] - errors[0]) == -np.sign(planted)
    assert np.max(np.abs(errors)) <= abs(planted) + 1e-15
    assert np.max(np.abs(errors[40:])) < 0.25 * abs(planted)


def write_bad(path, drop=None, extra=""):
    lines = [line for line in TYPICAL.read_text().splitlines() if not (drop and line.startswith(drop + " "))]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


@pytest.mark.parametrize("drop, extra", [("kvp", ""), (None, "speed 1 2 3\n"), ("pp_pole", "pp_pole 0.4 x 0.4\n"),
                                         ("vcm", "vcm 0.6 0.6\n"), (None, "fref 125e6\n")])
def test_the_model_refuses_a_garbled_parameter_file(image, tmp_path, drop, extra):
    with pytest.raises(ModelError, match="params"):
        model.simulate(image, write_bad(tmp_path / "bad.params", drop, extra), tmp_path / "bad.log", "step", 32,
                       temp=27.0, error=0.0, cycles=5)


def test_the_model_refuses_a_missing_parameter_file(image, tmp_path):
    with pytest.raises(ModelError, match="params"):
        model.simulate(image, tmp_path / "none.params", tmp_path / "none.log", "step", 32, temp=27.0, error=0.0, cycles=5)


def test_an_unknown_scenario_fails(image, tmp_path):
    with pytest.raises(ModelError):
        model.simulate(image, TYPICAL, tmp_path / "odd.log", "sweep", 32)
