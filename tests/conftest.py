import os

os.environ.setdefault("PDK_ROOT", "/opt/pdk")
os.environ.setdefault("PDK", "sky130A")


def known_failures(stage: str = "pre") -> set:
    """(row, block, corner) triples listed in tests/cases/known_failures.yaml for `stage` ('pre': the
    design/ netlists, the default; 'post': the extracted netlists), each owned by an open issue."""
    from pathlib import Path

    import yaml
    f = Path(__file__).parent / "cases" / "known_failures.yaml"
    return {(k["row"], k["block"], k["corner"]) for k in (yaml.safe_load(f.read_text()) or [])
            if k.get("stage", "pre") == stage}
