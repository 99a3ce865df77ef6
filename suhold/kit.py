"""Where the kit and the tools are, and how every tool is run: one run folder per run."""
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

PDK_NAME = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


class SuholdError(Exception):
    """A failure reported to the user as one line."""


class NoKit(SuholdError):
    pass


def kit_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = root / PDK_NAME
    if not (kit / "libs.tech").is_dir() or not (kit / "libs.ref" / "sg13g2_stdcell").is_dir():
        raise NoKit(f"nokit: no {PDK_NAME} kit under PDK_ROOT={root}")
    return kit


def kit_path(*parts) -> Path:
    return kit_root().joinpath(*parts)


def stdcell(*parts) -> Path:
    return kit_path("libs.ref", "sg13g2_stdcell", *parts)


def lef_area(name: str) -> float:
    """um2 of a kit cell, from the kit's LEF."""
    m = re.search(rf"MACRO {name}\b.*?SIZE ([0-9.]+) BY ([0-9.]+)", stdcell("lef", "sg13g2_stdcell.lef").read_text(), re.S)
    if not m:
        raise SuholdError(f"no MACRO {name} in the kit's LEF")
    return float(m.group(1)) * float(m.group(2))


def python_exe() -> str:
    """The Python that has klayout, docopt and the rest that the kit's decks import."""
    return os.environ.get("PYTHON_EXE") or shutil.which("python3")


def cores() -> int:
    """The cores this process may use (its affinity, as nproc counts them): every worker pool's size."""
    return len(os.sched_getaffinity(0))


def fresh_dir(path: Path) -> Path:
    """A run folder, emptied: one run per folder."""
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path.resolve()


def tool_env(run_dir: Path) -> dict:
    env = dict(os.environ)
    env["PDK"] = PDK_NAME
    env["PDK_ROOT"] = str(kit_root().parent)
    env["TMPDIR"] = "/tmp"
    env["HOME"] = str(run_dir)
    env["KLAYOUT_HOME"] = str(run_dir)
    env["XDG_RUNTIME_DIR"] = str(run_dir)
    env["OMP_NUM_THREADS"] = "1"
    return env


def run(cmd, run_dir: Path, log_name: str, check=True, input_text=None) -> subprocess.CompletedProcess:
    """Runs cmd in run_dir, keeping its output in run_dir/log_name."""
    proc = subprocess.run([str(c) for c in cmd], cwd=run_dir, env=tool_env(run_dir), text=True,
                          input=input_text, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (run_dir / log_name).write_text(proc.stdout)
    if check and proc.returncode != 0:
        tail = proc.stdout.strip().splitlines()[-1:] or [""]
        raise SuholdError(f"{Path(str(cmd[0])).name} failed (exit {proc.returncode}) in {run_dir}: {tail[0]}")
    return proc


def replace_file(path: Path, text: str):
    """Writes text to path through a temporary name, so that a failed write loses nothing."""
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + f".tmp{os.getpid()}.{threading.get_ident()}")   # one per writer thread
    tmp.write_text(text)
    os.replace(tmp, path)
