import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCE = ROOT / "signoff/channel.toml"
OUT = ROOT / "build/extracted_cost"
OWN = ("supplies", "threshold1", "threshold10", "lumped", "merged")

DRAWN = 'name = "rx_channel"\nlayout = ""\n'
DRAWN_RC = 'name = "rx_channel"\nlayout = "build/gds/rx_channel.gds"\nparasitics = "rc"\n'
INCLUDE = 'include = "signoff/channel.limits.toml"\n'

# every bench of rx_channel, so not the mirror bench of mirror_1x4
BENCH = re.compile(r'(\[\[bench\]\]\nname = "(?!mirror")\w+"\ndeck = "[^"]+"\n)')


class ConfigError(Exception):
    pass


def replaced(text, old, new):
    if text.count(old) != 1:
        raise ConfigError(f"the configuration holds {text.count(old)} copies of {old!r}, not one")
    return text.replace(old, new)


def configurations(text):
    """{file name: text} of the study's configurations, made from the project's."""
    drawn = replaced(text, DRAWN, DRAWN_RC)
    drawn, benches = BENCH.subn(r"\1minutes = 20\n", drawn)
    if benches != 7:
        raise ConfigError(f"{SOURCE} holds {benches} benches of rx_channel, not 7")
    klu = replaced(drawn, INCLUDE, INCLUDE + '\n[spice]\noptions = "klu"\n')
    found = {"channel.toml": drawn, "channel_klu.toml": klu}
    for name in OWN:
        own = replaced(klu, DRAWN_RC, DRAWN_RC + f'extracted = "build/extracted_cost/own/{name}/rx_channel.spice"\n')
        found[f"own_{name}.toml"] = replaced(own, INCLUDE, INCLUDE + f'name = "own_{name}"\n')
    return found


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    for name, text in configurations(SOURCE.read_text()).items():
        (OUT / name).write_text(text)
        print(f"wrote {OUT / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
