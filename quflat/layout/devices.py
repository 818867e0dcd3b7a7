"""MOS devices from Magic's sg13g2 generators, one cached GDS per parameter set."""

import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import tech

BUILD = Path("build/devices")


class DeviceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    w: float
    l: float = tech.GATE_LENGTH
    nf: int = 1
    top_contact: bool = True
    bottom_contact: bool = False

    def check(self):
        if self.model not in tech.DEVICE_MODELS:
            raise DeviceError(f"unknown device model {self.model}; known: {', '.join(tech.DEVICE_MODELS)}")
        if self.nf < 1 or int(self.nf) != self.nf:
            raise DeviceError(f"{self.model}: finger count {self.nf} is not a positive whole number")
        least = tech.NMOS_WIDTH_MIN if self.model.endswith("nmos") else tech.PMOS_WIDTH_MIN
        if self.w / self.nf < least - 1e-9:
            raise DeviceError(f"{self.model}: finger width {self.w / self.nf:.3f} um is below the kit's minimum of {least} um")
        if self.l < tech.GATE_LENGTH - 1e-9:
            raise DeviceError(f"{self.model}: length {self.l} um is below the kit's minimum of {tech.GATE_LENGTH} um")
        return self

    @property
    def name(self):
        def text(value):
            return f"{value:.3f}".rstrip("0").rstrip(".").replace(".", "p")

        ends = ("t" if self.top_contact else "") + ("b" if self.bottom_contact else "") or "open"
        return f"{self.model}_w{text(self.w)}_l{text(self.l)}_nf{self.nf}_{ends}"


def _tcl(device):
    # Vias stay off: the generator's own via stacks break M2.b and M2.d on a
    # two-finger device, and the cell draws its own.
    return f"""\
load {device.name}_lib -silent
box 0 0 0 0
magic::gencell sg13g2::{device.model} {device.name}_dev w {device.w / device.nf:.4f} l {device.l} nf {device.nf} m 1 \\
    viasrc 0 viadrn 0 viagate 0 topc {int(device.top_contact)} botc {int(device.bottom_contact)} guard 0
flatten -nolabels {device.name}
load {device.name}
gds write {device.name}.gds
"""


def generate(devices, build=None):
    """Makes the GDS of every device not yet cached and returns a path for each."""
    devices = [device.check() for device in devices]
    build = Path(build or BUILD)
    build.mkdir(parents=True, exist_ok=True)
    missing = sorted({device for device in devices if not (build / f"{device.name}.gds").is_file()},
                     key=lambda device: device.name)
    if missing:
        _run_magic(missing, build)
    return [build / f"{device.name}.gds" for device in devices]


def _run_magic(devices, build):
    rcfile = tech.magicrc()
    if shutil.which("magic") is None:
        raise DeviceError("magic is not on PATH")
    script = build / "generate.tcl"
    log = build / "magic.log"
    script.write_text("".join(_tcl(device) for device in devices) + "quit -noprompt\n")
    with open(log, "w") as out:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
            cwd=build, stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    absent = [device.name for device in devices if not (build / f"{device.name}.gds").is_file()]
    if result.returncode != 0 or absent:
        raise DeviceError(f"Magic failed (exit {result.returncode}, no GDS for {', '.join(absent) or 'none'}); "
                          f"see {log.resolve()}")


def read(device, build=None):
    """The device's layout as a klayout.db Layout, its top cell named as the device."""
    (path,) = generate([device], build)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(device.name)
    if cell is None:
        raise DeviceError(f"{path} has no cell {device.name}")
    return layout, cell
