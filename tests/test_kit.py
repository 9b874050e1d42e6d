import pytest

from samplechain.kit import DEVICES, KIT, LAYERS, RULES, KitError, check_device, check_kit


def test_kit_name():
    assert check_kit(KIT) == "sky130"


def test_other_kit_refused():
    with pytest.raises(KitError, match="nokit"):
        check_kit("nokit")


def test_kit_error_is_value_error():
    assert issubclass(KitError, ValueError)


def test_thin_oxide_device_refused():
    with pytest.raises(KitError):
        check_device("sky130_fd_pr__nfet_01v8")


@pytest.mark.parametrize("model", [
    "sky130_fd_pr__nfet_g5v0d10v5",
    "sky130_fd_pr__pfet_g5v0d10v5",
    "sky130_fd_pr__res_high_po",
    "sky130_fd_pr__cap_mim_m3_1",
])
def test_allowed_devices(model):
    assert check_device(model) == model
    assert model in DEVICES


def test_device_list_is_closed():
    assert len(DEVICES) == 4


def test_layers_and_rules():
    assert LAYERS["met1"] == (68, 20)
    assert LAYERS["met2.label"] == (69, 5)
    assert LAYERS["hvi"] == (75, 20)
    assert RULES["poly.2"] == 0.21
    assert RULES["poly.13"] == 0.5
    for name, value in RULES.items():
        assert 0 < value <= 20, name
