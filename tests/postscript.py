import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_script(script, *arguments, env=None):
    """Run a post script from the project root as signoff does. Without env, SIGNOFF_DIR is left out of
    the environment, so that the script reads only the arguments given."""
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, str(script), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, env=env or environment)


def locked_limit(row, figure, bound):
    """The min or max of a row of the locked limits, after checking the figure that the row judges."""
    rows = tomllib.loads((ROOT / "signoff/channel.limits.toml").read_text())["spec"]
    found = next(spec for spec in rows if spec["name"] == row)
    assert found["figure"] == figure
    return found[bound]
