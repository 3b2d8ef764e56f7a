"""Bench results: build/results/<bench>.json, one record per (row, corner, temperature, block).

Freshness. A result file records what it was computed from, as `inputs` {path: sha1}: every file the
bench's decks included (the design netlists, sizes, extracted netlists, generated probes and
variants, followed through their own `.include` lines), the source of every generated file, the deck
templates (benches/*.sp) and the bench's Python modules; and its `options` (form, corners, fault,
netlist sources). `stale()` recomputes the hashes: a result whose inputs changed or vanished since
the run is STALE, which the checker never shows as a pass.

A bench run leaves a marker beside its result file while it runs (`<bench>.running`); a run that
raises turns it into `<bench>.failed` (with the error); a run that is killed leaves `.running`. The
previous `<bench>.json` is kept (no earlier result is lost) but a marker makes it STALE until a run
of that bench succeeds, which removes the marker when it writes its file.
"""
from __future__ import annotations

import hashlib
import json
import math
import os
import re
import threading
import time
from pathlib import Path

from . import env


def record(row: str, value: float, corner: str, temp: float, *, block: str = "", vdd: float = 1.8,
           seed=None, note: str = "", **extra) -> dict:
    if value is None or not math.isfinite(float(value)):
        raise ValueError(f"row {row} [{corner}, {temp} C]: refusing to record a non-finite figure {value!r}")
    r = {"row": row, "value": float(value), "corner": corner, "temp": float(temp), "vdd": vdd,
         "block": block, "seed": seed, "note": note}
    r.update(extra)
    return r


# ---------------------------------------------------------------------------------------------
# inputs of a run

_LOCK = threading.Lock()
_TRACKED: set[Path] = set()
_INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?', re.I | re.M)


def _is_kit(p: Path) -> bool:
    root = os.environ.get("PDK_ROOT")
    return bool(root) and str(p).startswith(str(Path(root).resolve()) + os.sep)


def track(*paths) -> None:
    """Note files a bench read (deck templates, netlists, the sources of generated files). A netlist's
    own `.include` lines are followed (relative to its folder); the kit's files are not recorded."""
    todo = [Path(p).resolve() for p in paths]
    while todo:
        p = todo.pop()
        with _LOCK:
            if p in _TRACKED or _is_kit(p) or not p.is_file():
                continue
            _TRACKED.add(p)
        if p.suffix in (".spice", ".sp", ".cir", ".spi"):
            todo += [(p.parent / m).resolve() for m in _INCLUDE.findall(p.read_text(errors="replace"))]


def track_deck(text: str) -> None:
    """Note every file a deck includes (absolute paths, as the benches write them)."""
    track(*[m for m in _INCLUDE.findall(text) if Path(m).is_absolute()])


def begin() -> None:
    """Forget the files noted so far: a bench run starts."""
    with _LOCK:
        _TRACKED.clear()


def _key(p: Path) -> str:
    try:
        return str(p.relative_to(env.ROOT))
    except ValueError:
        return str(p)


def _path(key: str) -> Path:
    p = Path(key)
    return p if p.is_absolute() else env.ROOT / p


def sha1(p: Path) -> str:
    return hashlib.sha1(Path(p).read_bytes()).hexdigest()


def inputs() -> dict[str, str]:
    with _LOCK:
        files = sorted(_TRACKED)
    return {_key(p): sha1(p) for p in files if p.is_file()}


def stale(doc: dict, directory: Path | None = None) -> str | None:
    """Why the results in `doc` cannot be trusted now (None: fresh): a marker of a failed or killed
    run beside the file, no record of inputs, or an input changed or gone since the run."""
    d = Path(directory or env.RESULTS)
    bench = doc.get("bench", "?")
    failed = d / f"{bench}.failed"
    if failed.is_file():
        return f"the last run of {bench} failed: {failed.read_text(errors='replace').strip()[:160]}"
    if (d / f"{bench}.running").is_file():
        return f"a run of {bench} was killed or is still running ({d / (bench + '.running')})"
    ins = doc.get("inputs")
    if not isinstance(ins, dict) or not ins:
        return f"{bench}.json records no inputs (written before inputs were recorded): re-run the bench"
    for k, h in sorted(ins.items()):
        p = _path(k)
        if not p.is_file():
            return f"input {k} is gone"
        if sha1(p) != h:
            return f"input {k} changed since the run"
    return None


# ---------------------------------------------------------------------------------------------
# markers and files

def begin_run(bench: str, directory: Path, options: dict) -> Path:
    """Mark `bench` as running in `directory` (removed by write(); turned into .failed by fail())."""
    d = Path(directory)
    d.mkdir(parents=True, exist_ok=True)
    begin()
    (d / f"{bench}.failed").unlink(missing_ok=True)
    m = d / f"{bench}.running"
    m.write_text(json.dumps({"pid": os.getpid(), "options": options,
                             "date": time.strftime("%Y-%m-%dT%H:%M:%SZ", time.gmtime())}, default=str))
    return m


def fail_run(bench: str, directory: Path, error: BaseException) -> None:
    d = Path(directory)
    m = d / f"{bench}.running"
    (d / f"{bench}.failed").write_text(f"{type(error).__name__}: {error}\n")
    m.unlink(missing_ok=True)


def write(bench: str, records: list[dict], *, form: str = "short", info: dict | None = None,
          directory: Path | None = None, options: dict | None = None) -> Path:
    """Write a bench's results atomically (a killed run leaves the previous file intact), with the
    inputs noted since the run began; remove the bench's run markers."""
    d = Path(directory or env.RESULTS)
    d.mkdir(parents=True, exist_ok=True)
    ins = inputs()
    doc = {"bench": bench, "form": form, "commit": env.git_commit(),
           "date": time.strftime("%Y-%m-%dT%H:%M:%SZ", time.gmtime()),
           "inputs": ins, "options": options or {},
           "info": info or {}, "records": records}
    out = d / f"{bench}.json"
    tmp = d / f".{bench}.json.{os.getpid()}.tmp"
    tmp.write_text(json.dumps(doc, indent=1))
    tmp.replace(out)
    for m in (".running", ".failed"):
        (d / f"{bench}{m}").unlink(missing_ok=True)
    return out


RECORD_KEYS = ("row", "value", "corner", "temp")


def check_records(f, doc: dict) -> None:
    """Raise ValueError naming the file and the record when a record is malformed."""
    if not isinstance(doc["records"], list):
        raise ValueError(f"results file {f}: 'records' is not a list")
    for i, r in enumerate(doc["records"]):
        where = f"results file {f}: record {i}"
        if not isinstance(r, dict):
            raise ValueError(f"{where} is not a mapping: {r!r}")
        where += f" (row {r.get('row', '?')!r}, block {r.get('block', '')!r}, {r.get('corner', '?')}/{r.get('temp', '?')})"
        missing = [k for k in RECORD_KEYS if k not in r]
        if missing:
            raise ValueError(f"{where}: missing {', '.join(missing)}")
        for k in ("value", "temp"):
            v = r[k]
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                raise ValueError(f"{where}: {k} {v!r} is not a finite number")


def load_all(directory: Path | None = None) -> dict[str, dict]:
    """Every <bench>.json in `directory`, checked record by record (a malformed one is a ValueError
    naming the file and the record)."""
    d = Path(directory or env.RESULTS)
    out = {}
    for f in sorted(d.glob("*.json")):
        try:
            doc = json.loads(f.read_text())
        except json.JSONDecodeError as e:
            raise ValueError(f"results file {f} is not valid JSON: {e}") from e
        if not isinstance(doc, dict) or "records" not in doc or "bench" not in doc:
            raise ValueError(f"results file {f} has no 'bench'/'records'")
        check_records(f, doc)
        out[doc["bench"]] = doc
    return out


def markers(directory: Path | None = None) -> dict[str, str]:
    """Benches with a run marker but no result file: {bench: why}."""
    d = Path(directory or env.RESULTS)
    out = {}
    for m in sorted(d.glob("*.running")) + sorted(d.glob("*.failed")):
        b = m.name.rsplit(".", 1)[0]
        if not (d / f"{b}.json").is_file():
            out[b] = stale({"bench": b}, d) or ""
    return out
