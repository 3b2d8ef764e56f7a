"""Paths, kit location and provenance shared by every step."""
from __future__ import annotations

import functools
import os
import re
import subprocess
import sys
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


class ToolMissing(RuntimeError):
    """A program the project runs is not on PATH."""


# The programs the flow and its tests run, with the Debian package that provides each (.ci/run
# installs a missing one from it). A test module names the ones it needs with require_tools(): a
# missing tool is an error naming it, never a skip.
TOOLS = {"ngspice": "ngspice", "magic": "magic", "netgen": "netgen-lvs", "klayout": "klayout"}


def require_tools(*names: str) -> None:
    """Raise ToolMissing naming every one of `names` that is not on PATH, and KitError when the kit
    is missing (PDK_ROOT/PDK must name an installed sky130A)."""
    import shutil
    missing = [n for n in names if shutil.which(n) is None]
    if missing:
        raise ToolMissing(f"required tool(s) not on PATH: {', '.join(missing)} "
                          f"(Debian packages: {', '.join(TOOLS.get(n, n) for n in missing)})")
    pdk_root()


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: point it at the directory holding sky130A (e.g. /opt/pdk)")
    kit = os.environ.get("PDK", "sky130A")
    if kit != "sky130A":
        raise KitError(f"PDK={kit!r}: this project is drawn and simulated in sky130A only "
                       f"(set PDK=sky130A)")
    p = Path(root) / kit
    lib = p / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise KitError(f"kit {kit}: model library not found at {lib} (PDK_ROOT={root})")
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


_PROVENANCE = re.compile(r"(?i)\b(commits?(?:\(s\))?\s+)([0-9a-f]{7,40}(?:\+dirty)?|uncommitted|unknown)"
                         r"((?:,\s*(?:[0-9a-f]{7,40}(?:\+dirty)?|uncommitted|unknown))*)")


def _without_provenance(text: str) -> str:
    return _PROVENANCE.sub(r"\1<commit>", text)


def write_report(path: Path, text: str) -> bool:
    """Write a generated report unless the file already says the same thing: a re-run whose only
    difference is the commit it names (its provenance line) leaves the committed file as it is, so a
    clean clone stays clean after `make`. Returns True when the file was written."""
    path = Path(path)
    if path.is_file() and _without_provenance(path.read_text()) == _without_provenance(text):
        return False
    write_if_changed(path, text)
    return True


def generate_report(name: str, path: Path, build) -> int:
    """`build()` -> the report's text, written with write_report. A malformed or missing result it reads
    (ValueError, OSError, KeyError) is an error naming the generator: nothing is written, the exit status
    is 2."""
    try:
        text = build()
    except (ValueError, OSError, KeyError) as e:
        print(f"{name}: ERROR: {e}", file=sys.stderr)
        return 2
    write_report(path, text)
    print(f"wrote {path}")
    return 0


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
