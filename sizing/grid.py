# ============================================================================
# grid.py : size grid and model-bin limits of the kit
# ============================================================================

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

MOS_MODELS = {
    "sky130_fd_pr__pfet_01v8": "pshort_model",
    "sky130_fd_pr__nfet_01v8": "nshort_model",
    "sky130_fd_pr__pfet_01v8_lvt": "plowvt_model",
}

GRID_UM = 0.005
SCALE = 1e-6


class BinError(ValueError):
    pass


# --- Grid --------------------------------------------------------------------

def snap(value, grid=GRID_UM):
    return round(round(value / grid) * grid, 9)


def snap_up(value, grid=GRID_UM):
    return round(math.ceil(value / grid - 1e-9) * grid, 9)


def below(value, grid=GRID_UM):
    """Largest grid value strictly below value."""
    return round((math.ceil(value / grid - 1e-9) - 1) * grid, 9)


# --- Bins --------------------------------------------------------------------

@dataclass(frozen=True)
class Bin:
    name: str
    lmin: float
    lmax: float
    wmin: float
    wmax: float

    # The sign-off runs ngspice in its HSPICE-compatible mode, which takes a
    # bin as min <= size < max on the finger width W/nf.
    def holds(self, length, finger):
        tolerance = 1e-9
        return (self.lmin - tolerance <= length < self.lmax - tolerance
                and self.wmin - tolerance <= finger < self.wmax - tolerance)


def kit_models(kit=None):
    if kit is None:
        root = os.environ.get("PDK_ROOT", "/opt/pdk")
        kit = Path(root) / os.environ.get("PDK", "sky130A")
    return Path(kit) / "libs.tech" / "combined" / "continuous" / "models_fet.spice"


def read_bins(path, devices=tuple(MOS_MODELS)):
    """Bins of each device's .model cards, in um."""
    path = Path(path)
    if not path.is_file():
        raise BinError(f"no model file at {path}")
    bins = {device: [] for device in devices}
    device = model = None
    found = {}
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            head = line.lstrip().lower()
            if head.startswith(".subckt"):
                parts = head.split()
                device = parts[1] if len(parts) > 1 and parts[1] in bins else None
                model = None
                continue
            if head.startswith(".ends"):
                device = model = None
                continue
            if head.startswith(".model") and device:
                model = head.split()[1]
                found[(device, model)] = {}
            elif not (head.startswith("+") and model):
                if head and not head.startswith("*"):
                    model = None
                continue
            for key, value in re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.e]+)", head):
                found[(device, model)][key] = float(value) / SCALE
    for (device, model), limits in found.items():
        prefix = MOS_MODELS.get(device)
        if prefix and not model.startswith(prefix + "."):
            continue
        if set(limits) != {"lmin", "lmax", "wmin", "wmax"}:
            raise BinError(f"{path}: model {model} of {device} lacks a bin limit")
        bins[device].append(Bin(model, round(limits["lmin"], 9), round(limits["lmax"], 9),
                                round(limits["wmin"], 9), round(limits["wmax"], 9)))
    for device, cards in bins.items():
        if not cards:
            raise BinError(f"{path}: no binned model of {device}")
    return bins


class Bins:
    def __init__(self, bins, grid=GRID_UM):
        self.bins = bins
        self.grid = grid

    @classmethod
    def from_kit(cls, kit=None):
        return cls(read_bins(kit_models(kit)))

    def known(self, device):
        return device.lower() in self.bins

    def cards(self, device):
        return self.bins[device.lower()]

    def covering(self, device, length, width, fingers=1):
        finger = width / fingers
        for card in self.cards(device):
            if card.holds(length, finger):
                return card
        return None

    def span(self, device, parameter, fingers=1):
        cards = self.cards(device)
        if parameter == "l":
            return min(c.lmin for c in cards), max(c.lmax for c in cards)
        return (min(c.wmin for c in cards) * fingers, max(c.wmax for c in cards) * fingers)

    def check_range(self, device, parameter, low, high, fingers=1, label=None):
        """Refuse a factor range that no bin reaches."""
        cards = self.cards(device)
        if parameter == "l":
            spans = [(c.lmin, c.lmax) for c in cards]
        elif parameter == "w":
            spans = [(c.wmin * fingers, c.wmax * fingers) for c in cards]
        else:
            return
        if not any(start <= high and low < stop for start, stop in spans):
            least, most = self.span(device, parameter, fingers)
            raise BinError(
                f"{label or parameter}: range {low:g} to {high:g} um lies outside every bin of "
                f"{device} ({parameter.upper()} from {least:g} to below {most:g} um)")

    def nearest(self, device, length, width, fingers=1, movable=("l", "w")):
        """The covered size closest to (length, width), moving only what may move."""
        if self.covering(device, length, width, fingers):
            return length, width
        best = None
        for card in self.cards(device):
            new_length, new_width = length, width
            if "l" in movable:
                new_length = min(max(length, snap_up(card.lmin, self.grid)), below(card.lmax, self.grid))
            if "w" in movable:
                grid = self.grid * fingers
                low = snap_up(card.wmin * fingers, grid)
                high = below(card.wmax * fingers, grid)
                new_width = min(max(width, low), high)
            if not card.holds(new_length, new_width / fingers):
                continue
            distance = ((new_length - length) / length) ** 2 + ((new_width - width) / width) ** 2
            if best is None or distance < best[0]:
                best = (distance, new_length, new_width)
        if best is None:
            raise BinError(
                f"{device} L={length:g} W={width:g} nf={fingers:g}: no bin can be reached "
                f"by moving {' and '.join(m.upper() for m in movable) or 'nothing'}")
        return best[1], best[2]
