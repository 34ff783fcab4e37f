import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

# resistor and capacitor cards of each passives corner, in the order that a section includes them
PASSIVES = {
    corner: (f"continuous/parameters_res_{parameters}.spice", f"continuous/parameters_cap_{parameters}.spice",
             f"rescap/res_{corner}__cap_{corner}.spice", f"rescap/res_{corner}__cap_{corner}__lin.spice")
    for corner, parameters in (("typical", "nom"), ("low", "low"), ("high", "high"))
}

# The kit's ff parameters give some bins of nfet_01v8_lvt a slightly negative Eta0 or Pdibl2, which
# BSIM4 reports for every instance as it loads the model and simulates as given. These pass, no other.
KIT_WARNING = re.compile(r"Warning: (Eta0|Pdibl2) = -[0-9.eE+-]+ is negative\.$")


def models(section, passives="typical"):
    """The cards of one section of the kit's combined model library, with whole paths, and with the
    resistor and capacitor cards of the passives corner in place of the section's typical ones.
    The cards are included one by one, as signoff includes them, because ngspice took about 10 s
    to load a section through .lib on this machine and about 1 s for the same cards."""
    if passives not in PASSIVES:
        raise ValueError(f"passives {passives!r} is not one of {', '.join(PASSIVES)}")
    path = Path(os.environ["PDK_ROOT"]) / LIBRARY
    found = re.search(rf"(?ms)^\.lib {section}[ \t]*$(.*?)^\.endl", path.read_text())
    assert found, f"{path} has no section {section}"

    cards = []
    swapped = set()
    for line in found[1].split("\n"):
        if line.startswith(".include "):
            name = line.split()[1]
            if passives != "typical" and name in PASSIVES["typical"]:
                name = PASSIVES[passives][PASSIVES["typical"].index(name)]
                swapped.add(name)
            card = path.parent / name
            if not card.is_file():
                raise FileNotFoundError(f"{path}, section {section}: card {card} does not exist")
            cards.append(f'.include "{card}"')
        elif line.startswith(".param "):
            cards.append(line)
        else:
            assert not line.startswith("."), f"{path}, section {section}: {line!r} is neither .param nor .include"

    # A section such as ll includes low passives of its own, which the swap would leave in place,
    # so it fails unless every typical card was found.
    if passives != "typical" and len(swapped) != len(PASSIVES[passives]):
        raise ValueError(f"{path}, section {section} does not include all of the typical passives cards")
    return cards


def start(bench, cell, folder, section="tt", extra=(), passives="typical", temp=20, vdd=1.2):
    """Start one bench deck with the models and cell that signoff would add, from the given section of
    the kit's model library (tt_mm for mismatch) with the given passives, at temp in C and vdd in V,
    and extra lines such as a seed. bench names a deck in benches/, or is the Path of a deck elsewhere."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    deck = bench if isinstance(bench, Path) else ROOT / f"benches/{bench}.sp"
    title, *body = deck.read_text().split("\n")
    setup = [
        *models(section, passives),
        f".temp {temp}",
        f".param vdd={vdd}",
        f'.include "{ROOT}/netlist/{cell}.spice"',
        *extra,
    ]
    (folder / "run.sp").write_text("\n".join([title, *setup, *body]))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    return subprocess.Popen([ngspice, "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True,
                            env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})


def finish(process, name):
    """The run's output, after checking that ngspice ended cleanly and reported no error or warning
    other than the kit's own parameter warnings.
    A failed vector or probe in the control section is reported on stderr, so both streams are read."""
    stdout, stderr = process.communicate()
    errors = [line for line in (stdout + stderr).split("\n")
              if re.match(r"(?i)error|warning", line) and not KIT_WARNING.match(line)]
    assert process.returncode == 0 and not errors, f"{name}: " + stdout[-2000:] + stderr[-2000:]
    return stdout


def run(bench, cell, folder, section="tt", extra=(), passives="typical", temp=20, vdd=1.2):
    return finish(start(bench, cell, folder, section, extra, passives, temp, vdd), bench)
