"""Tests of urtide/spec.py, the one home of the frequency plan and the corners: its values
against each other, against the committed model parameters and against the sign-off
configurations that run the corners, and that it imports nothing."""

import ast
import tomllib

import pytest

from urtide import model, spec
from urtide.spice import ROOT


def test_targets_are_the_reference_times_n_8_to_12():
    assert spec.NDIVS == tuple(range(8, 13)) and spec.NDIV in spec.NDIVS
    assert spec.TARGETS_HZ == tuple(n * spec.FREF for n in spec.NDIVS)
    assert spec.FREF == 50e6 and spec.NDIV == 12
    assert spec.F_OUT == 600e6 == spec.TARGETS_HZ[-1]
    assert spec.LANE_LOAD == "100f"


def test_corners_and_crossings():
    assert spec.CORNERS == ("tt", "ss", "ff", "ss_cold", "ff_hot")
    assert set(spec.CROSSINGS) < set(spec.CORNERS)
    assert spec.TYPICAL in spec.CORNERS and spec.TYPICAL not in spec.CROSSINGS
    # every corner with committed parameters has its file
    for c in spec.CORNERS:
        assert (model.PARAMS_DIR / f"{c}.txt").is_file()


def test_config_of_each_corner():
    # the crossings are signoff/pvt.toml's, the others signoff/urtide.toml's
    assert spec.config_of("ss_cold") == "signoff/pvt.toml"
    assert spec.config_of("ff_hot") == "signoff/pvt.toml"
    for c in ("tt", "ss", "ff"):
        assert spec.config_of(c) == "signoff/urtide.toml"
    with pytest.raises(ValueError, match="no committed parameters"):
        spec.config_of("ss_hot")


def _corners(limits):
    cfg = tomllib.loads((ROOT / "signoff" / limits).read_text())
    return [c["name"] for c in cfg["corner"]]


def test_each_corner_is_one_of_its_configuration():
    # signoff/urtide.toml runs the corners that are not crossings; signoff/pvt.toml the
    # crossings (and tt beside them, for its rows at the typical corner)
    main = _corners("urtide.limits.toml")
    assert main == [c for c in spec.CORNERS if c not in spec.CROSSINGS]
    assert all(spec.config_of(c) == "signoff/urtide.toml" for c in main)
    pvt = _corners("pvt.limits.toml")
    assert [c for c in pvt if c != spec.TYPICAL] == list(spec.CROSSINGS)
    assert all(spec.config_of(c) == "signoff/pvt.toml" for c in spec.CROSSINGS)


def test_spec_imports_nothing():
    tree = ast.parse((ROOT / "urtide" / "spec.py").read_text())
    assert not [n for n in ast.walk(tree) if isinstance(n, (ast.Import, ast.ImportFrom))]
