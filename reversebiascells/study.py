import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from .extracted import ExtractionError, devices, extract
from .geometry import generated_by
from .primitives import Mirror
from .tools import ToolError

GRADIENT_V_PER_UM = 1e-4
LIMIT_PCT = 0.05
CURRENT_PER_UNIT = 50e-6
PORTS = ("IN", "OUT", "VSS")
RESULTS = ("ratio_none", "ratio_x", "ratio_y", "gm_id_a")


class StudyError(ValueError):
    pass


def centroid(found):
    """The W-weighted centre of devices, in um."""
    total = sum(device.w_nm for device in found)
    return (sum(device.w_nm * device.x_nm for device in found) / total / 1000,
            sum(device.w_nm * device.y_nm for device in found) / total / 1000)


def deck(found, units_a, command, pdk_root):
    """An ngspice deck of the extracted mirror: one op without gradient, one along x, one along y."""
    centre_x, centre_y = centroid(found)

    # ngspice's default reltol of 1e-3 is coarser than the 0.05 % limit, so the tolerances are tightened
    lines = [
        generated_by(command, "*"),
        f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        ".temp 20",
        ".option reltol=1e-7 abstol=1e-15 vntol=1e-10",
        "",
        "Vss VSS 0 0",
        f"Iin 0 feed {units_a * CURRENT_PER_UNIT:g}",
        "Vin feed IN 0",
        "Ecopy copy 0 IN 0 1",
        "Vout copy OUT 0",
        "",
    ]

    # the gate source lowers each gate by the gradient times the distance from the array centre
    first_a = None
    for number, device in enumerate(found, 1):
        drain, source = sorted(device.diffusions, key=lambda net: net == "VSS")
        if first_a is None and device.gate == "IN" and "IN" in device.diffusions:
            first_a = number
        lines.append(f"Vg{number} {device.gate} g{number} 0")
        lines.append(f"X{number} {drain} g{number} {source} {device.body} {device.model} "
                     f"W={device.w_nm / 1000:g} L={device.l_nm / 1000:g}")

    device_a = f"m.x{first_a}.m{found[first_a - 1].model}"
    lines += ["", ".control", "op", "let ratio_none = i(vout) / i(vin)",
              f"let gm_id_a = @{device_a}[gm] / @{device_a}[id]", "print ratio_none gm_id_a"]
    for axis, centre in (("x", centre_x), ("y", centre_y)):
        for number, device in enumerate(found, 1):
            position = (device.x_nm if axis == "x" else device.y_nm) / 1000 - centre
            lines.append(f"alter vg{number} dc = {GRADIENT_V_PER_UM * position:.6e}")
        lines += ["op", f"let ratio_{axis} = i(vout) / i(vin)", f"print ratio_{axis}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, text):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise StudyError("ngspice is not on PATH")
    (folder / "gradient.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=12\n")
    result = subprocess.run([ngspice, "-b", "gradient.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = result.stdout + result.stderr
    (folder / "gradient.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"(?i)\s*(error|warning)|.*aborted", line)]
    if result.returncode != 0 or errors:
        raise StudyError(f"ngspice failed in {folder}:\n" + "\n".join(errors or log.splitlines()[-20:]))

    values = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", result.stdout):
        if name in RESULTS:
            try:
                values[name] = float(value)
            except ValueError:
                raise StudyError(f"ngspice printed {name} as {value!r} in {folder}, not a number") from None
    missing = [name for name in RESULTS if name not in values or not math.isfinite(values[name])]
    if missing or values["ratio_none"] <= 0:
        raise StudyError(f"ngspice output in {folder} has no usable {', '.join(missing or ['ratio_none'])}")
    return values


def gradient(obj, name, root, pdk_root=None):
    """Ratio error of a drawn mirror under a linear threshold gradient along x and along y."""
    command = f"python -m reversebiascells study gradient {name}"
    try:
        if not isinstance(obj, Mirror) or tuple(obj.port_order) != PORTS:
            raise StudyError(f"{name} is not a diode-connected Mirror with ports {', '.join(PORTS)}")
        pdk_root = pdk_root or os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise StudyError(f"{name}: PDK_ROOT is not set")

        folder = Path(root) / "build" / "study" / name
        ext = extract(name, Path(root) / "build" / "gds" / f"{name}.gds", folder, pdk_root)
        found = devices(ext)
        stray = sorted({net for device in found for net in (*device.nets, device.body)} - set(PORTS))
        if stray:
            raise StudyError(f"{name}: extracted devices on nets that are not ports: {', '.join(stray)}")
        if not any(device.gate == "IN" and "IN" in device.diffusions for device in found):
            raise StudyError(f"{name}: no device with drain and gate on IN in the layout")
        if not any(device.gate == "IN" and "OUT" in device.diffusions for device in found):
            raise StudyError(f"{name}: no device with drain on OUT and gate on IN in the layout")

        values = simulate(folder, deck(found, obj.order.count("A"), command, pdk_root))
    except (StudyError, ExtractionError, ToolError) as error:
        print(f"gradient study failed: {error}")
        return 1

    errors = {axis: 100 * (values[f"ratio_{axis}"] / values["ratio_none"] - 1) for axis in ("x", "y")}
    print(f"ratio = {values['ratio_none']:.6f}")
    print(f"gm_id_a = {values['gm_id_a']:.4f}")
    for axis, error in errors.items():
        print(f"gradient_{axis}_pct = {error:.5f}")
    over = [axis for axis, error in errors.items() if abs(error) > LIMIT_PCT]
    if over:
        print(f"gradient error: {name} ratio moves more than {LIMIT_PCT} % at "
              f"{GRADIENT_V_PER_UM * 1e3:g} mV/um along {' and '.join(over)}")
        return 1
    return 0
