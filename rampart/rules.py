# Rule table
"""The one rule table of scl-rampart.

Kit values are read by rule name from the kit's own files under PDK_ROOT at
run time and never retyped here. The row template and the hardening rules of
the plan are derived from them or stated once below.
"""

import json
import math
import os
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
RULE_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYER_FILE = "libs.tech/klayout/tech/sg13g2.lyp"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"

# Rules with a thick-oxide variant, taken in its place (R12)
THICK_VARIANTS = {"NW.c": "NW.c1", "NW.d": "NW.d1", "NW.e": "NW.e1", "NW.f": "NW.f1",
                  "Gat.a": "Gat.a3", "pSD.i": "pSD.i1", "pSD.j": "pSD.j1"}


# Load of every stage, longer than the least 4 um for the swing's mismatch (R7, P1)
LOAD_WIDTH = 0.30
LOAD_LENGTH = 9.00

# Operating point of the plan, stated once; the supply of each corner is in the locked limits
TAIL_CURRENT = 10e-9
SWING = 0.300
LIMITS_FILE = Path(__file__).resolve().parents[1] / "signoff" / "rampart.limits.toml"


class RuleError(Exception):
    """A kit file is missing or garbled, or a rule is unknown."""


def kit_root(pdk_root=None):
    """Return the kit's folder, from the argument or PDK_ROOT."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's rule file cannot be found")
    return Path(root) / KIT


def grid_snap(value, grid=0.005):
    """Round a length in um up to the manufacturing grid."""
    return round(math.ceil(round(value / grid, 6)) * grid, 4)


class KitRules:
    """Kit values by rule name, read from the kit's own files."""

    def __init__(self, pdk_root=None, rule_file=None, layer_file=None, tech_lef=None):
        root = kit_root(pdk_root) if not (rule_file and layer_file and tech_lef) else None
        self.rule_file = Path(rule_file) if rule_file else root / RULE_FILE
        self.layer_file = Path(layer_file) if layer_file else root / LAYER_FILE
        self.tech_lef = Path(tech_lef) if tech_lef else root / TECH_LEF
        self.values = self._read_rules(self.rule_file)
        self.layers = self._read_layers(self.layer_file)
        self.pitches = self._read_pitches(self.tech_lef)

    # Read the rule values
    @staticmethod
    def _read_rules(path):
        if not path.is_file():
            raise RuleError(f"kit rule file not found: {path}")
        try:
            data = json.loads(path.read_text())
            values = data["drc_rules"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise RuleError(f"kit rule file {path} is garbled: {error}") from error
        if not isinstance(values, dict) or not values:
            raise RuleError(f"kit rule file {path} holds no drc_rules table")
        return values

    # Read the layer numbers
    @staticmethod
    def _read_layers(path):
        if not path.is_file():
            raise RuleError(f"kit layer file not found: {path}")
        try:
            tree = ElementTree.parse(path)
        except ElementTree.ParseError as error:
            raise RuleError(f"kit layer file {path} is garbled: {error}") from error
        layers = {}
        for properties in tree.getroot().iter("properties"):
            name = properties.findtext("name")
            source = properties.findtext("source")
            match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source or "")
            if name and match:
                layers[name.strip()] = (int(match.group(1)), int(match.group(2)))
        if not layers:
            raise RuleError(f"kit layer file {path} names no layers")
        return layers

    # Read the routing pitches
    @staticmethod
    def _read_pitches(path):
        if not path.is_file():
            raise RuleError(f"kit technology LEF not found: {path}")
        pitches = {}
        layer = None
        for line in path.read_text().splitlines():
            words = line.split()
            if len(words) >= 2 and words[0] == "LAYER":
                layer = words[1]
            elif words and words[0] == "END":
                layer = None
            elif layer and len(words) >= 2 and words[0] == "PITCH":
                pitches[layer] = float(words[1])
        if "Metal1" not in pitches or "Metal2" not in pitches:
            raise RuleError(f"kit technology LEF {path} gives no Metal1 and Metal2 pitch")
        return pitches

    def value(self, name, thick=True):
        """Return a rule's value in um, by its name in the kit's manual (NW.b1 or NW_b1)."""
        if thick and name in THICK_VARIANTS:
            name = THICK_VARIANTS[name]
        key = name.replace(".", "_")
        if key not in self.values:
            raise RuleError(f"unknown kit rule: {name}")
        value = self.values[key]
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise RuleError(f"kit rule {name} in {self.rule_file} is not a number: {value!r}")
        return float(value)

    def layer(self, name):
        """Return (layer, datatype) of a kit layer such as 'Activ' or 'Metal1.pin'."""
        full = name if "." in name else name + ".drawing"
        if full not in self.layers:
            raise RuleError(f"unknown kit layer: {name}")
        return self.layers[full]

    def pitch(self, layer):
        """Return a routing layer's pitch in um, from the technology LEF."""
        if layer not in self.pitches:
            raise RuleError(f"no pitch for {layer} in the technology LEF")
        return self.pitches[layer]


@dataclass(frozen=True)
class RowTemplate:
    """The row template, each number derived in doc/spec.rst."""

    site_width: float
    height: float
    rail_width: float
    vdd_via_y: float
    vss_rail_width: float
    oxide_overhang: float
    ring_width: float
    ring_inset: float
    top_ring_bottom: float
    track_width: float
    vbn_track_y: float
    vbp_track_y: float
    band_bottom: float
    band_top: float
    island_inset: float
    island_spacing: float


@dataclass(frozen=True)
class Hardening:
    """The project's hardening rules."""

    guard_ring_width: float
    ring_contact_pitch: float
    pair_spacing: float


class RuleTable:
    """Kit rules, row template and hardening rules in one place."""

    def __init__(self, kit=None):
        self.kit = kit or KitRules()
        self.hardening = Hardening(guard_ring_width=0.48, ring_contact_pitch=1.0, pair_spacing=2.0)
        self.row = self._row_template()

    def __call__(self, name, thick=True):
        return self.kit.value(name, thick)

    def layer(self, name):
        return self.kit.layer(name)

    def load_island(self, width, length):
        """Return the NWell island's (width, height) around one load of the given size.

        The load's gate runs along x, its contacts sit Cnt.f from the gate,
        pSD encloses the gate by pSD.i1 and the active by pSD.c, the ring
        clears pSD by pSD.d1, and the gate contact's Metal1 clears the ring's
        strap by M1.e.
        """
        k = self.kit.value
        contacted = k("Cnt.f") + k("Cnt.a") + k("Cnt.c")
        implant_side = max(k("pSD.c"), k("pSD.i") - contacted)
        inner_width = 2 * (implant_side + k("pSD.d1")) + 2 * contacted + length
        below = k("pSD.i") + k("pSD.d1")
        pad_poly = k("Cnt.e") + k("Cnt.a") + k("Cnt.d")
        pad_metal = k("Cnt.e") + k("Cnt.a") + k("M1.c1")
        above = max(below, pad_poly + k("Gat.d"), pad_metal + k("M1.e"))
        frame = 2 * (self.hardening.guard_ring_width + k("NW.e"))
        return grid_snap(inner_width + frame), grid_snap(below + width + above + frame)

    def _row_template(self):
        k = self.kit.value

        # Size the site and the row from the routing pitches
        site_width = 3 * self.kit.pitch("Metal2")
        height = 30 * self.kit.pitch("Metal1")

        # Put the ring on the cell edge, so that a one-site filler holds a closed ring (R8)
        ring_width = 0.48
        ring_inset = 0.0
        oxide_overhang = k("TGO.a")

        # Strap the ring's bottom side with a VSS rail as wide as two rings
        vss_rail_width = 2 * ring_width

        # Keep the VDD vias of two flipped rows V1.b apart, and the rail wide enough to land them
        vdd_via_y = grid_snap(height - (k("V1.b") + k("V1.a")) / 2 - 0.01)
        rail_width = 2 * grid_snap(height - vdd_via_y + k("V1.a") / 2 + k("V1.c1"))

        # Space the top ring's VSS strap from the VDD rail
        top_ring_top = height - rail_width / 2 - k("M1.e")
        top_ring_bottom = grid_snap(top_ring_top - ring_width)

        # Keep the islands NW.f1 from the ring
        island_inset = grid_snap(ring_inset + ring_width + k("NW.f"))
        band_top = grid_snap(top_ring_bottom - k("NW.f"))
        band_bottom = grid_snap(band_top - self.load_island(LOAD_WIDTH, LOAD_LENGTH)[1])

        # Put both bias tracks below the band, M2.e apart
        track_width = 0.40
        vbp_track_y = 6.72
        vbn_track_y = 6.05
        return RowTemplate(site_width=site_width, height=height, rail_width=rail_width,
                           vdd_via_y=vdd_via_y,
                           vss_rail_width=vss_rail_width, oxide_overhang=oxide_overhang,
                           ring_width=ring_width, ring_inset=ring_inset,
                           top_ring_bottom=top_ring_bottom, track_width=track_width,
                           vbn_track_y=vbn_track_y, vbp_track_y=vbp_track_y,
                           band_bottom=band_bottom, band_top=band_top,
                           island_inset=island_inset, island_spacing=k("NW.b1"))


def corners(limits_file=LIMITS_FILE):
    """Return the corners of the locked limits file as a list of dicts."""
    import tomllib

    path = Path(limits_file)
    if not path.is_file():
        raise RuleError(f"limits file not found: {path}")
    try:
        found = tomllib.loads(path.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"limits file {path} is garbled: {error}") from error
    if not found:
        raise RuleError(f"limits file {path} names no corner")
    return found


def typical_supply(limits_file=LIMITS_FILE):
    """Return VDD of the typical corner at 27 C, from the locked limits."""
    for corner in corners(limits_file):
        if corner.get("process") == "tt" and corner.get("temp") == 27:
            return float(corner["vdd"])
    raise RuleError(f"limits file {limits_file} has no tt corner at 27 C")


@lru_cache(maxsize=None)
def table():
    """Return the rule table of the kit under PDK_ROOT."""
    return RuleTable()
