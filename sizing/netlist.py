# ============================================================================
# netlist.py : instance sizes in hand-written SPICE cells
# ============================================================================

import math
import re
from dataclasses import dataclass

from .grid import MOS_MODELS

JUNCTION = ("ad", "as", "pd", "ps")
DIFFUSION_UM = 0.29


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    device: str
    parameters: dict
    lines: list


def _parameter_pattern(name):
    return re.compile(r"(?i)(^|[\s+])(" + re.escape(name) + r")(\s*=\s*)(\{[^}]*\}|[^\s;]+)")


def _strip_comment(line):
    for marker in (";", " $ "):
        position = line.find(marker)
        if position >= 0:
            line = line[:position]
    return line


# --- Parsing -----------------------------------------------------------------

def _statements(lines):
    """Logical lines as lists of physical line indices, continuations kept."""
    statements = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if stripped.startswith("+") and statements:
            statements[-1].append(index)
        elif stripped and not stripped.startswith("*"):
            statements.append([index])
    return statements


def find_instance(text, subckt, instance, where="netlist"):
    lines = text.splitlines(keepends=True)
    inside = None
    seen_subckt = False
    for statement in _statements(lines):
        words = " ".join(_strip_comment(lines[i]).strip().lstrip("+") for i in statement).split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() if len(words) > 1 else ""
            seen_subckt = seen_subckt or inside == subckt.lower()
            continue
        if head == ".ends":
            inside = None
            continue
        if inside != subckt.lower() or head != instance.lower():
            continue
        parameters = {}
        positional = []
        joined = " ".join(words)
        for match in re.finditer(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|\S+)", joined):
            key = match.group(1).lower()
            if key in parameters:
                raise NetlistError(f"{where}: instance {instance} gives {key}= twice")
            parameters[key] = match.group(2)
        for word in re.sub(r"[A-Za-z_]\w*\s*=\s*(\{[^}]*\}|\S+)", " ", joined).split():
            positional.append(word)
        device = positional[-1].lower() if len(positional) > 1 else ""
        return Instance(words[0], device, parameters, statement)
    if not seen_subckt:
        raise NetlistError(f"{where}: no subcircuit {subckt}")
    raise NetlistError(f"{where}: no instance {instance} in subcircuit {subckt}")


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"{what} is '{text}', not a literal number") from None


def format_value(parameter, value):
    if parameter in ("m", "nf"):
        if abs(value - round(value)) > 1e-9 or value < 1:
            raise NetlistError(f"{parameter}={value:g} is not a whole count")
        return str(int(round(value)))
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return text if text not in ("", "-0") else "0"


# --- Junctions ---------------------------------------------------------------

def junctions(width, fingers):
    finger = width / fingers
    drains = math.floor((fingers + 1) / 2)
    sources = math.floor((fingers + 2) / 2)
    return {
        "ad": drains * finger * DIFFUSION_UM,
        "as": sources * finger * DIFFUSION_UM,
        "pd": 2 * drains * (finger + DIFFUSION_UM),
        "ps": 2 * sources * (finger + DIFFUSION_UM),
    }


# --- Editing -----------------------------------------------------------------

def _aligned(new, old, rest):
    """New value and the rest of the line, padded so later columns stay put."""
    spaces = len(rest) - len(rest.lstrip(" "))
    if spaces == 0 or spaces == len(rest.rstrip("\n")):
        return new + rest
    shift = len(new) - len(old)
    keep = max(1, spaces - shift)
    return new + " " * keep + rest[spaces:]

def set_parameters(text, subckt, instance, values, where="netlist"):
    """Write new values of named parameters into one instance.

    A MOS instance of the kit gets its ad, as, pd and ps recomputed when its
    width or finger count changes, so the junctions follow the new size.
    """
    found = find_instance(text, subckt, instance, where)
    values = {key.lower(): value for key, value in values.items()}
    for key in values:
        if key not in found.parameters:
            raise NetlistError(f"{where}: instance {instance} in {subckt} has no parameter {key}")

    if found.device in MOS_MODELS and ({"w", "nf"} & set(values)):
        width = values.get("w", None)
        width = width if width is not None else number(found.parameters["w"], f"{instance} w")
        fingers = values.get("nf", None)
        if fingers is None:
            fingers = number(found.parameters["nf"], f"{instance} nf") if "nf" in found.parameters else 1
        for key, value in junctions(width, fingers).items():
            if key in found.parameters:
                values.setdefault(key, round(value, 6))

    lines = text.splitlines(keepends=True)
    for key, value in values.items():
        pattern = _parameter_pattern(key)
        replaced = 0
        for index in found.lines:
            line = lines[index]
            code = _strip_comment(line)
            match = pattern.search(code)
            if match:
                start, end = match.span(4)
                lines[index] = line[:start] + _aligned(format_value(key, value), line[start:end],
                                                       line[end:])
                replaced += 1
        if replaced != 1:
            raise NetlistError(f"{where}: instance {instance} has {replaced} {key}= fields")
    return "".join(lines)
