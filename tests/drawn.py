from reversebiascells.tools import magic


def draw_alone(lines, case, folder):
    """A cell's Tcl lines drawn alone in Magic and written to GDS, then read back flat and extracted.
    Returns the paths of the GDS and of the extracted netlist."""
    folder.mkdir(parents=True)
    script = ["drc off", "snap internal", "tech unlock *", "", *lines,
              "select top cell", f"writeall force {case}", f"gds write {case}.gds", "quit -noprompt", ""]
    (folder / "draw.tcl").write_text("\n".join(script))
    magic(folder / "draw.tcl", folder)

    extraction = folder / "extract"
    extraction.mkdir()
    script = ["gds readonly true", f"gds read {(folder / f'{case}.gds').resolve()}", f"load {case}",
              f"flatten {case}_flat", f"load {case}_flat", "select top cell", "extract all",
              "ext2spice lvs", "ext2spice format ngspice", f"ext2spice -o {case}.spice", "quit -noprompt", ""]
    (extraction / "extract.tcl").write_text("\n".join(script))
    magic(extraction / "extract.tcl", extraction)
    return folder / f"{case}.gds", extraction / f"{case}.spice"
