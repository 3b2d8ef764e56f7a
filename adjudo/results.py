"""Bench results: build/results/<bench>.json, one record per (row, corner, temperature, block)."""
from __future__ import annotations

import json
import math
import os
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


def write(bench: str, records: list[dict], *, form: str = "short", info: dict | None = None,
          directory: Path | None = None) -> Path:
    """Write a bench's results atomically (a killed run leaves the previous file intact)."""
    d = Path(directory or env.RESULTS)
    d.mkdir(parents=True, exist_ok=True)
    doc = {"bench": bench, "form": form, "commit": env.git_commit(),
           "date": time.strftime("%Y-%m-%dT%H:%M:%SZ", time.gmtime()),
           "info": info or {}, "records": records}
    out = d / f"{bench}.json"
    tmp = d / f".{bench}.json.{os.getpid()}.tmp"
    tmp.write_text(json.dumps(doc, indent=1))
    tmp.replace(out)
    return out


def load_all(directory: Path | None = None) -> dict[str, dict]:
    d = Path(directory or env.RESULTS)
    out = {}
    for f in sorted(d.glob("*.json")):
        try:
            doc = json.loads(f.read_text())
        except json.JSONDecodeError as e:
            raise ValueError(f"results file {f} is not valid JSON: {e}") from e
        if not isinstance(doc, dict) or "records" not in doc or "bench" not in doc:
            raise ValueError(f"results file {f} has no 'bench'/'records'")
        out[doc["bench"]] = doc
    return out
