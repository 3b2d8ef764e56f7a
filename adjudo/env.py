"""Paths, kit location and provenance shared by every step."""
from __future__ import annotations

import functools
import os
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
RESULTS = BUILD / "results"
DESIGN = ROOT / "design"
BENCHES = ROOT / "benches"
REPORTS = ROOT / "reports"
SPEC = ROOT / "spec"


class KitError(RuntimeError):
    """The process kit is missing or incomplete."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: point it at the directory holding sky130A (e.g. /opt/pdk)")
    p = Path(root) / os.environ.get("PDK", "sky130A")
    lib = p / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise KitError(f"sky130A model library not found at {lib} (PDK_ROOT={root})")
    return p


def combined_lib() -> Path:
    return pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"


@functools.lru_cache(maxsize=1)
def git_commit() -> str:
    try:
        out = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT,
                             capture_output=True, text=True, timeout=10)
        c = out.stdout.strip() or "uncommitted"
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, timeout=10).stdout.strip()
        return c + ("+dirty" if dirty else "")
    except (OSError, subprocess.SubprocessError):
        return "unknown"


def nworkers() -> int:
    """Worker processes for parallel simulation: every core nproc gives, at least one."""
    env = os.environ.get("ADJUDO_JOBS")
    if env:
        return max(1, int(env))
    return max(1, len(os.sched_getaffinity(0)))


def write_if_changed(path: Path, text: str) -> Path:
    """Write `text` to `path` atomically (a unique temporary file, then rename) unless it already holds
    exactly that: parallel bench processes and threads may generate the same build file at once, and
    none of them may ever read it half written."""
    path = Path(path)
    if path.is_file() and path.read_text() == text:
        return path
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return path
