"""Corners of the specification, read from the locked limits file."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/bpa_1g9.limits.toml")
PROCESSES = ("tt", "ss", "ff")
PASSIVE_CORNERS = ("typ", "high", "low")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def read_limits(path):
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"no limits file {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None


def corners(path=LIMITS):
    return parse(read_limits(path).get("corner"), path)


def parse(entries, where):
    """Corners from a list of [[corner]] tables, as the limits file and a band file write them."""
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{where} lists no [[corner]]")
    found = []
    for entry in entries:
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]),
                            str(entry.get("res", "typ")), str(entry.get("cap", "typ")))
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            name = entry.get("name", "?") if isinstance(entry, dict) else "?"
            raise CornerError(f"{where}: corner {name} lacks or garbles {error}") from None
        if corner.process not in PROCESSES:
            raise CornerError(f"{where}: corner {corner.name} has process {corner.process}, not one of {', '.join(PROCESSES)}")
        for kind in ("res", "cap"):
            if getattr(corner, kind) not in PASSIVE_CORNERS:
                raise CornerError(f"{where}: corner {corner.name} has {kind} {getattr(corner, kind)}, not one of {', '.join(PASSIVE_CORNERS)}")
        found.append(corner)
    return found


def kit(path=LIMITS):
    name = read_limits(path).get("kit")
    if not name:
        raise CornerError(f"{path} names no kit")
    return name
