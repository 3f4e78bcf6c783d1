# ============================================================================
# apply.py : final sizes written back into the cells
# ============================================================================

import json
from pathlib import Path

from .netlist import find_instance, set_parameters


class ApplyError(ValueError):
    pass


def load_final(path):
    path = Path(path).resolve()
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise ApplyError(f"no final sizes at {path}") from None
    except json.JSONDecodeError as error:
        raise ApplyError(f"{path}: {error}") from None
    for key in ("root", "sizes"):
        if key not in data:
            raise ApplyError(f"{path}: no '{key}' entry")
    return path, data


def apply(path, dry_run=False, echo=print):
    """Write every final size into its cell files; returns the changes made."""
    path, data = load_final(path)
    root = (path.parent / data["root"]).resolve()
    edits = {}
    for size in data["sizes"]:
        for target in size["targets"]:
            file = (root / target["file"]).resolve()
            key = (target["subckt"], target["instance"])
            edits.setdefault(file, {}).setdefault(key, {})[size["parameter"]] = float(size["value"])

    changes = []
    texts = {}
    for file, instances in edits.items():
        if not file.is_file():
            raise ApplyError(f"no cell file {file}")
        text = file.read_text(encoding="utf-8")
        for (subckt, instance), values in instances.items():
            before = find_instance(text, subckt, instance, str(file)).parameters
            text = set_parameters(text, subckt, instance, values, where=str(file))
            after = find_instance(text, subckt, instance, str(file)).parameters
            for key in sorted(after):
                if after[key] != before[key]:
                    changes.append((file, instance, key, before[key], after[key]))
        texts[file] = text

    for file, instance, key, old, new in changes:
        echo(f"{file}: {instance} {key} {old} -> {new}")
    if not dry_run:
        for file, text in texts.items():
            file.write_text(text, encoding="utf-8")
    return changes
