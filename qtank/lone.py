"""One transistor alone in ngspice, biased at a point of the tables, for holding the tables against direct runs."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

from qtank.handcheck import NUMBER
from qtank.tables import TableError


def deck(device, corner, library, length, width, vgs, vds, vsb, control):
    """A deck of one device; the pfet gets the same magnitudes with their signs turned."""
    sign = 1 if device.startswith("n") else -1
    return "\n".join([
        f"* lone {device} at {corner.name}",
        f".lib {library} {corner.process}",
        f".temp {corner.temp:g}",
        f"vg g 0 dc {sign * vgs:.6g} ac 1",
        f"vd d 0 dc {sign * vds:.6g}",
        f"vb b 0 dc {-sign * vsb:.6g}",
        f"xm d g 0 b sky130_fd_pr__{device} w={width:g} l={length:g} nf=1",
        "hout out 0 vd 1",
        ".control",
        "set num_threads=1",
        control,
        ".endc",
        ".end",
    ]) + "\n"


def run(text):
    with tempfile.TemporaryDirectory(prefix="qtank-lone-") as folder:
        path = Path(folder) / "lone.sp"
        path.write_text(text)
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=300,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"(?i)\berror\b", output):
        raise TableError(f"ngspice failed on a lone device:\n{output[-2000:]}")
    return output


def values(output, names):
    """The numbers that the deck echoed as 'lone NAME VALUE'."""
    found = {}
    for line in output.splitlines():
        if line.startswith("lone "):
            fields = line.split()
            if len(fields) != 3 or not re.fullmatch(NUMBER, fields[2]):
                raise TableError(f"unparsed line {line!r}")
            found[fields[1]] = float(fields[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise TableError(f"the lone device printed no {', '.join(missing)}")
    return found


def _echo(name, expression):
    return f"let {name} = {expression}\necho \"lone {name} $&{name}\""


def operating_point(device, corner, library, length, width, vgs, vds, vsb):
    """ID, GM, GDS and the intrinsic cgg of the device from an operating point, the pfet's ID as a magnitude."""
    prefix = f"@m.xm.msky130_fd_pr__{device}"
    control = "\n".join([
        "option numdgt=10",
        "op",
        _echo("id", "abs(i(vd))"),
        _echo("gm", f"{prefix}[gm]"),
        _echo("gds", f"{prefix}[gds]"),
        _echo("cgg", f"{prefix}[cgg]"),
    ])
    return values(run(deck(device, corner, library, length, width, vgs, vds, vsb, control)), ("id", "gm", "gds", "cgg"))


def gate_capacitances(device, corner, library, length, width, vgs, vds, vsb, frequency=1e6):
    """CGG and CGD from the gate current of AC runs: the gate driven, then the drain."""
    control = "\n".join([
        "option numdgt=10",
        f"ac lin 1 {frequency:g} {frequency:g}",
        _echo("cgg", f"-imag(i(vg)) / (2 * pi * {frequency:g})"),
        "alter vg ac = 0",
        "alter vd ac = 1",
        f"ac lin 1 {frequency:g} {frequency:g}",
        _echo("cgd", f"imag(i(vg)) / (2 * pi * {frequency:g})"),
    ])
    return values(run(deck(device, corner, library, length, width, vgs, vds, vsb, control)), ("cgg", "cgd"))


def drain_noise(device, corner, library, length, width, vgs, vds, vsb, frequency):
    """The drain's short-circuit noise current density (A^2/Hz) from .noise, all of the device's generators."""
    control = "\n".join([
        "option numdgt=10",
        f"noise v(out) vg lin 1 {frequency:g} {frequency:g}",
        "setplot noise1",
        _echo("sid", "onoise_spectrum^2"),
    ])
    return values(run(deck(device, corner, library, length, width, vgs, vds, vsb, control)), ("sid",))["sid"]
