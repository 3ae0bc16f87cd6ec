"""ngspice runs of the bench decks and hand-figure decks in the tests."""

import os
from pathlib import Path
import re
import shutil
import subprocess

from garprim import tech

# ngspice drops an instance line that it can't parse with only a warning
FAILED = re.compile(r"(?m)^\s*Error\b|simulation\(s\) aborted|ignored!")


def models():
    return Path(tech.pdk_root()) / "libs.tech" / "ngspice" / "models"


def deck_body(path):
    """A bench deck without its title line and .end, as signoff places it after the models."""
    return re.sub(r"(?m)^\.end\s*$", "", Path(path).read_text().split("\n", 1)[1])


def run(folder, name, text):
    """Run text as folder/NAME.sp beside the kit's .spiceinit; (exit status, output), the output kept in NAME.log."""
    kit = Path(tech.pdk_root())
    folder = Path(folder)
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    env = dict(os.environ, PDK_ROOT=str(kit.parent), PDK=kit.name, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    return result.returncode, log


def failed(code, log):
    return code != 0 or bool(FAILED.search(log))


def printed(log, name):
    """Every value printed as `name = number`, in order."""
    return [float(value) for value in re.findall(rf"(?m)^{name} = (\S+)\s*$", log)]
