import re
import shlex
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from .tools import magic


class ExtractionError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """A MOS device at the centre of its gate, or a MIM unit at the centre of its cap with its top plate first."""
    model: str
    x_nm: float
    y_nm: float
    w_nm: float
    l_nm: float
    gate: str
    diffusions: tuple
    body: str
    plates: tuple = ()

    @property
    def kind(self):
        return "capacitor" if self.plates else "mos"

    @property
    def nets(self):
        if self.plates:
            return set(self.plates)
        return {self.gate, *self.diffusions}

    @property
    def weight(self):
        """W of a MOS device and the area of a MIM unit, which weigh it in a centroid."""
        return self.w_nm * self.l_nm if self.plates else self.w_nm

    @property
    def half_height(self):
        """Half the extent in y of its gate or its cap: a gate's W runs along y, a cap's L."""
        return (self.l_nm if self.plates else self.w_nm) / 2

    @property
    def half_width(self):
        return (self.w_nm if self.plates else self.l_nm) / 2


def extract(cell, gds, folder, pdk_root=None):
    """Flatten a cell read from its GDS and extract it with Magic; the path of the .ext file."""
    gds = Path(gds).resolve()
    if not gds.is_file() or gds.stat().st_size == 0:
        raise ExtractionError(f"{cell}: no layout at {gds}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.ext"):
        old.unlink()
    script = folder / "extract.tcl"
    script.write_text("\n".join([
        "gds readonly true",
        f"gds read {gds}",
        f"load {cell}",
        f"flatten {cell}_flat",
        f"load {cell}_flat",
        "select top cell",
        "extract all",
        "quit -noprompt",
        "",
    ]))
    magic(script, folder, pdk_root)
    ext = folder / f"{cell}_flat.ext"
    if not ext.is_file():
        raise ExtractionError(f"{cell}: Magic wrote no {ext.name}")
    return ext


def exact(value, ext):
    """A length in nm as a float that holds it exactly, so that centroids can be compared exactly."""
    if Fraction(float(value)) != value:
        raise ExtractionError(f"{ext}: {value} nm cannot be held exactly")
    return float(value)


def devices(ext):
    """Every MOS device and MIM unit of a flat .ext file.

    A MOS device is placed at the centre of its gate. A MIM unit is placed at the centre of its cap, whose W
    Magic measures along x and L along y, and its plates are listed top plate first."""
    try:
        text = Path(ext).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractionError(f"cannot read {ext}: {error}") from None

    scale = re.search(r"^scale\s+\d+\s+\d+\s+(\d+(?:\.\d+)?)\s*$", text, re.M)
    if scale is None:
        raise ExtractionError(f"{ext}: no scale line")

    # the third scale figure counts units of 1e-5 nm in one layout unit
    unit_nm = Fraction(scale.group(1)) / 10 ** 5

    found = []
    for line in text.splitlines():
        if not line.startswith("device "):
            continue
        try:
            fields = shlex.split(line)
            kind, model = fields[1], fields[2]
            x1, y1 = Fraction(fields[3]), Fraction(fields[4])
            values = dict(field.split("=", 1) for field in fields[7:] if re.fullmatch(r"\w+=\S+", field))
            names = [field for field in fields[7:] if not re.fullmatch(r"\w+=\S+|-?[\d.]+|[\d,.]+", field)]
            length, width = Fraction(values["l"]), Fraction(values["w"])
        except (IndexError, KeyError, ValueError, ZeroDivisionError):
            raise ExtractionError(f"{ext}: device line not understood: {line}") from None
        if kind == "csubckt" and "cap_mim" in model and len(names) == 3:
            centre = (x1 + width / 2, y1 + length / 2)
            gate, diffusions, plates = "", (), tuple(names[1:])
        elif kind in ("msubckt", "mosfet", "fet") and len(names) == 4:
            centre = (x1 + length / 2, y1 + width / 2)
            gate, diffusions, plates = names[1], tuple(names[2:]), ()
        else:
            raise ExtractionError(f"{ext}: neither a four-terminal MOS device nor a MIM unit: {line}")
        found.append(Device(
            model=model,
            x_nm=exact(centre[0] * unit_nm, ext),
            y_nm=exact(centre[1] * unit_nm, ext),
            w_nm=exact(width * unit_nm, ext),
            l_nm=exact(length * unit_nm, ext),
            gate=gate,
            diffusions=diffusions,
            body=names[0],
            plates=plates,
        ))
    return found
