import shutil
import subprocess
from pathlib import Path

from . import kit


class ToolError(RuntimeError):
    pass


def magic(script, folder, pdk_root=None):
    """Run Magic in batch on a Tcl script inside folder; fail on a missing tool or a Tcl error."""
    if shutil.which("magic") is None:
        raise ToolError("magic is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magic_rcfile(pdk_root)), str(Path(script).resolve())],
        cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    log = result.stdout + result.stderr
    (folder / (Path(script).stem + ".magic.log")).write_text(log)

    # Magic stops a script at a Tcl error but still exits 0
    if result.returncode != 0 or "Error parsing" in log:
        raise ToolError(f"magic failed on {script}:\n{log[-2000:]}")
    return log

