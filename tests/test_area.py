"""Area estimate tests"""

import pytest

from qbg import MeasurementError
from qbg.area import block_area, device_area


def test_device_area_of_each_kind():
    assert device_area("XM1 d g s b sg13_lv_nmos w=2u l=10u as=0.6e-12") == pytest.approx(2.6 * 10.6)
    assert device_area("XR a b VSS rhigh w=0.5u l=320u") == pytest.approx(160)
    assert device_area("XC a b cap_cmim w=89u l=89u") == pytest.approx(7921)
    assert device_area("XW a VSS cparasitic c=20f") is None


@pytest.mark.parametrize("line", ["XM1 d g s b sg13_lv_pmos w=2u", "XR a b VSS rhigh l=3u"])
def test_device_area_refuses_a_card_without_its_size(line):
    with pytest.raises(MeasurementError):
        device_area(line)


def test_block_area_sums_and_refuses_an_empty_block(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text(".subckt b a\nXC a 0 cap_cmim w=10u l=10u\nXR a 0 0 rhigh w=1u l=50u\n.ends\n")
    assert block_area(path) == (pytest.approx(150), 2)
    path.write_text(".subckt b a\n.ends\n")
    with pytest.raises(MeasurementError):
        block_area(path)
