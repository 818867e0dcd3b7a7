import re
from pathlib import Path

import pytest

from conftest import shapes
from quflat.layout import devices, tech
from quflat.layout.devices import Device, DeviceError


@pytest.mark.parametrize("device", [
    Device("sg13_lv_nmos", 0.5),
    Device("sg13_lv_pmos", 0.42),
    Device("sg13_lv_nmos", 1.0, nf=2),
], ids=lambda device: device.name)
def test_generated_size(device, tmp_path):
    layout, cell = devices.read(device, build=tmp_path)
    activ = shapes(layout, cell, tech.ACTIV).merged()
    gates = (shapes(layout, cell, tech.GATPOLY) & activ).merged()
    fingers = [polygon.bbox() for polygon in gates.each()]
    assert len(fingers) == device.nf
    for finger in fingers:
        assert finger.width() == round(device.l * 1000)
        assert finger.height() == round(device.w / device.nf * 1000)
    assert activ.bbox().height() * device.nf == round(device.w * 1000)


def test_width_below_minimum(tmp_path):
    with pytest.raises(DeviceError, match=r"0\.15"):
        devices.generate([Device("sg13_lv_nmos", 0.14)], build=tmp_path)
    assert not list(tmp_path.iterdir())


def test_no_pdk_root(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tech.KitError, match="PDK_ROOT"):
        devices.generate([Device("sg13_lv_nmos", 0.5)], build=tmp_path)


def test_wrong_kit_folder(monkeypatch, tmp_path):
    root = tmp_path / "nokit"
    root.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(tech.KitError, match="ihp-sg13g2"):
        tech.pdk_root()
    with pytest.raises(tech.KitError, match="nokit"):
        devices.generate([Device("sg13_lv_nmos", 0.5)], build=tmp_path / "devices")


def test_magic_failure_names_log(monkeypatch, tmp_path):
    rcfile = tmp_path / "empty.magicrc"
    rcfile.write_text("quit -noprompt\n")
    monkeypatch.setattr(tech, "magicrc", lambda: rcfile)
    build = tmp_path / "devices"
    with pytest.raises(DeviceError) as failure:
        devices.generate([Device("sg13_lv_nmos", 0.5)], build=build)
    found = re.search(r"see (\S+)$", str(failure.value))
    assert found, str(failure.value)
    log = Path(found.group(1))
    assert log.is_file()
    assert log == (build / "magic.log").resolve()
