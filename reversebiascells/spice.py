from pathlib import Path

from .geometry import generated_by, write_text


def number(value):
    return f"{value:.10g}"


def diffusion_parameters(unit):
    """Junction and diffusion parameters of a MOS unit, in the order of the kit symbol's format."""
    diffusion = unit.diffusion
    width = unit.total_width

    # Magic's extraction writes none of nrd, nrs, sa, sb and sd, so each takes the value that the model
    # subcircuit gives it when it is left out, in place of the kit symbol's template value.
    nrd = unit.device.rule("model_nrd_w") / width
    nrs = unit.device.rule("model_nrs_w") / width
    return (f"ad={number(diffusion.drain_area)} as={number(diffusion.source_area)} "
            f"pd={number(diffusion.drain_perimeter)} ps={number(diffusion.source_perimeter)} "
            f"nrd={number(nrd)} nrs={number(nrs)} sa=0 sb=0 sd=0")


def parameters(unit):
    """Instance parameters as the kit's xschem symbols write them with their format for simulation."""
    if unit.kind == "capacitor":
        return f"W={unit.w:g} L={unit.l:g} MF=1 m=1"
    if unit.kind == "resistor":
        return f"L={unit.l:g} mult=1 m=1"
    return f"W={unit.total_width:g} L={unit.l:g} nf={unit.nf} {diffusion_parameters(unit)} mult=1 m=1"


def device_line(placed):
    return " ".join([placed.name, *placed.nets, placed.unit.device.model, parameters(placed.unit)])


def netlist(obj, cell, command):
    lines = [generated_by(command, "*"), f".subckt {cell} {' '.join(obj.port_order)}"]
    lines += [device_line(placed) for placed in obj.geometry.units]
    lines += [".ends", ""]
    return "\n".join(lines)


def write(obj, path, command):
    path = Path(path)
    return write_text(path, netlist(obj, path.stem, command))
