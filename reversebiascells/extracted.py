import re
import shlex
from dataclasses import dataclass
from pathlib import Path

from .tools import magic


class ExtractionError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    x_nm: float
    y_nm: float
    w_nm: float
    l_nm: float
    gate: str
    diffusions: tuple
    body: str

    @property
    def nets(self):
        return {self.gate, *self.diffusions}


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


def devices(ext):
    """Every MOS device of a flat .ext file, placed at the centre of its gate."""
    try:
        text = Path(ext).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractionError(f"cannot read {ext}: {error}") from None

    scale = re.search(r"^scale\s+\d+\s+\d+\s+(\d+(?:\.\d+)?)\s*$", text, re.M)
    if scale is None:
        raise ExtractionError(f"{ext}: no scale line")

    # the third scale figure counts units of 1e-5 nm in one layout unit
    unit_nm = float(scale.group(1)) / 1e5

    found = []
    for line in text.splitlines():
        if not line.startswith("device "):
            continue
        try:
            fields = shlex.split(line)
            kind, model = fields[1], fields[2]
            x1, y1 = float(fields[3]), float(fields[4])
            values = dict(field.split("=", 1) for field in fields[7:] if re.fullmatch(r"\w+=\S+", field))
            names = [field for field in fields[7:] if not re.fullmatch(r"\w+=\S+|-?[\d.]+|[\d,.]+", field)]
            length, width = float(values["l"]), float(values["w"])
        except (IndexError, KeyError, ValueError):
            raise ExtractionError(f"{ext}: device line not understood: {line}") from None
        if kind not in ("msubckt", "mosfet", "fet") or len(names) != 4:
            raise ExtractionError(f"{ext}: not a four-terminal MOS device: {line}")
        found.append(Device(
            model=model,
            x_nm=(x1 + length / 2) * unit_nm,
            y_nm=(y1 + width / 2) * unit_nm,
            w_nm=width * unit_nm,
            l_nm=length * unit_nm,
            gate=names[1],
            diffusions=tuple(names[2:]),
            body=names[0],
        ))
    return found
