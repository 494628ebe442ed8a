"""The corner header: the corner's parameter files, a missing kit fails."""
import pytest

from tubas.header import CORNERS, model_header


def test_ss_cold_takes_high_res_and_cap():
    text = model_header(CORNERS["ss_cold"], 1.62)
    assert "parameters_fet_ss.spice" in text
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert ".temp -40" in text and "vdd=1.62" in text and "vcm=0.9" in text


def test_ff_hot_takes_low_res_and_cap():
    text = model_header(CORNERS["ff_hot"], 1.98)
    assert "parameters_res_low.spice" in text and "parameters_cap_low.spice" in text


def test_unknown_kit_fails():
    with pytest.raises(FileNotFoundError):
        model_header(CORNERS["tt"], 1.8, kit="nokit")
