"""Small ngspice decks on the kit's models at one of the specification's corners."""

import contextlib
import fcntl
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "bovra.limits.toml"
FIGURE = re.compile(r"^([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)(\s|$)")


def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def corner(name):
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    found = [c for c in corners if c["name"] == name]
    if len(found) != 1:
        raise RuntimeError(f"no corner {name} in the specification")
    return found[0]


def header(name):
    """Model, temperature and parameter lines for a corner, as signoff writes them."""
    c = corner(name)
    lib = models()
    lines = [
        f".lib {lib}/cornerMOSlv.lib mos_{c['process']}",
        f".lib {lib}/cornerMOShv.lib mos_{c['process']}",
        f".lib {lib}/cornerRES.lib res_{c.get('res', 'typ')}",
        f".lib {lib}/cornerCAP.lib cap_{c.get('cap', 'typ')}",
        f".lib {lib}/cornerHBT.lib hbt_{c.get('hbt', 'typ')}",
        f".lib {lib}/cornerDIO.lib dio_{c['process']}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in c.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def bench(name, corner, netlist, extra="", title=""):
    """A bench deck of benches/ as signoff runs it: its title, the corner's
    header, the netlist and any extra lines, then the rest of the deck."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    return f"{lines[0]}{title}\n{header(corner)}.include {netlist}\n{extra}" + "\n".join(lines[1:]) + "\n"


def figures(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def signoff_dir(env=None):
    """The run folder that signoff names in SIGNOFF_DIR, or None when it is
    unset or not a folder. Path("") would read as the current folder."""
    env = os.environ if env is None else env
    value = env.get("SIGNOFF_DIR", "")
    return Path(value) if value and Path(value).is_dir() else None


def prepare(folder):
    """The kit's ngspice start-up file, which loads its compiled models."""
    source = models().parent / ".spiceinit"
    if not source.is_file():
        raise RuntimeError(f"no ngspice start-up file at {source}")
    shutil.copy(source, Path(folder) / ".spiceinit")


def run_folder(folder, name):
    """Where the run NAME in folder works: folder/NAME."""
    return Path(folder).resolve() / name


@contextlib.contextmanager
def claim(path):
    # The lock is an flock on the folder, which the kernel drops if the
    # process dies, so a killed build never blocks the next. A second run of
    # the same name fails at once rather than share the first's files.
    handle = os.open(path, os.O_RDONLY)
    try:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            raise RuntimeError(f"{path} is in use by another ngspice run") from None
        yield path
    finally:
        os.close(handle)


def ngspice(deck, folder, name="run"):
    """Runs the deck in folder/NAME/, a folder of its own that holds the
    kit's start-up file, the deck as NAME.sp and whatever the deck writes;
    one thread with a passive OpenMP wait (spinning waits slow runs side by
    side many times over). Keeps the log as folder/NAME.log and returns it;
    fails on a folder in use, an exit code or a log that check refuses."""
    folder = Path(folder).resolve()
    work = run_folder(folder, name)
    work.mkdir(parents=True, exist_ok=True)
    with claim(work):
        prepare(work)
        path = work / f"{name}.sp"
        path.write_text(deck)
        env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", OMP_WAIT_POLICY="PASSIVE")
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=work, env=env, capture_output=True, text=True)
        log = result.stdout + result.stderr
        kept = folder / f"{name}.log"
        kept.write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} on {path}; see {kept}")
    check(log, f"{path}; see {kept}")
    return log


def run(deck, folder, name="run"):
    """Runs the deck (see ngspice) and returns the printed figures."""
    return figures(ngspice(deck, folder, name))


# marks of an analysis that did not converge, though ngspice goes on
FAILED = ("source stepping failed", "singular matrix", "timestep too small", "simulation(s) aborted")


def check(log, where):
    """Fails on a log that shows an error or an analysis that did not converge."""
    for line in log.splitlines():
        text = line.strip().lower()
        if text.startswith("error") or any(mark in text for mark in FAILED):
            raise RuntimeError(f"ngspice: {line.strip()} ({where})")
