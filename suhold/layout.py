"""Drawing cells: runs the KLayout Ruby macro macros/su_cell.rb."""
import os
import shutil
from pathlib import Path

from .kit import BUILD, ROOT, SuholdError, fresh_dir, run


def klayout() -> str:
    exe = shutil.which("klayout")
    if not exe:
        raise SuholdError("klayout is not on PATH")
    return exe


def build_gds(name: str, out: Path = None) -> Path:
    """Draws one cell (or 'all') into out, by default build/cells/<name>.gds."""
    out = Path(out or BUILD / "cells" / f"{name}.gds")
    run_dir = fresh_dir(BUILD / "runs" / f"draw_{name}_{os.getpid()}")
    proc = run([klayout(), "-b", "-r", ROOT / "macros" / "su_cell.rb", "-rd", f"cell={name}",
                "-rd", f"out={out.resolve()}"], run_dir, "draw.log", check=False)
    if proc.returncode != 0:
        msg = [l for l in proc.stdout.splitlines() if "error" in l.lower()] or proc.stdout.splitlines()[-1:]
        raise SuholdError(msg[0] if msg else f"su_cell.rb failed on {name}")
    return out
