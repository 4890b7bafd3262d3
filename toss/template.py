# ==============================================================================
# template.py
# Loader and checks of spec/template.toml
# ==============================================================================

import math
import tomllib
from pathlib import Path

DEFAULT_PATH = Path(__file__).resolve().parent.parent / "spec" / "template.toml"

# ---- Schema ------------------------------------------------------------------

# kit minimums, unmarked nfet_01v8 and pfet_01v8
MIN_WIDTH_UM  = 0.42
MIN_LENGTH_UM = 0.15

# Kinds: "len" is um on the manufacturing grid, "sites" um in whole sites, "area" um2,
# "count" a whole number and "name" a string.
SCHEMA = {
    "grid.manufacturing_um":      "len",
    "site.name":                  "name",
    "site.width_um":              "len",
    "site.height_um":             "len",
    "rails.width_um":             "len",
    "implant.band_um":            "len",
    "nwell.row_bottom_um":        "len",
    "row.ndiff_bottom_um":        "len",
    "row.nsdm_top_um":            "len",
    "row.psdm_bottom_um":         "len",
    "row.first_column_um":        "sites",
    "row.ptap_bottom_um":         "len",
    "row.ptap_top_um":            "len",
    "row.ntap_bottom_um":         "len",
    "row.ntap_top_um":            "len",
    "row.tapcap_sites":           "count",
    "row.hvtp_bottom_um":         "len",
    "row.hvtp_gate_um":           "len",
    "drive.output_fingers":       "count",
    "drive.input_nfet_width_um":  "len",
    "drive.input_pfet_width_um":  "len",
    "drive.output_nfet_width_um": "len",
    "drive.output_pfet_width_um": "len",
    "drive.tie_width_um":         "len",
    "placement.column_um":        "sites",
    "grids.li1_pitch_um":         "len",
    "grids.met1_pitch_um":        "len",
    "grids.met2_pitch_um":        "len",
    "device.width_um":            "len",
    "device.length_um":           "len",
    "finger.pitch_um":            "sites",
    "finger.strap_width_um":      "len",
    "finger.strap_gap_um":        "len",
    "finger.tap_columns":         "count",
    "diff.licon_encl_um":         "len",
    "diff.licon_end_encl_um":     "len",
    "diff.poly_overhang_um":      "len",
    "diff.tap_spacing_um":        "len",
    "poly.endcap_um":             "len",
    "poly.diff_spacing_um":       "len",
    "poly.spacing_um":            "len",
    "licon.size_um":              "len",
    "licon.spacing_um":           "len",
    "licon.gate_spacing_um":      "len",
    "licon.poly_encl_um":         "len",
    "licon.poly_end_encl_um":     "len",
    "licon.poly_diff_spacing_um": "len",
    "licon.psdm_spacing_um":      "len",
    "licon.npc_encl_um":          "len",
    "licon.tap_encl_um":          "len",
    "li1.width_um":               "len",
    "li1.spacing_um":             "len",
    "li1.licon_end_encl_um":      "len",
    "mcon.size_um":               "len",
    "mcon.spacing_um":            "len",
    "mcon.met1_encl_um":          "len",
    "mcon.met1_end_encl_um":      "len",
    "met1.width_um":              "len",
    "met1.spacing_um":            "len",
    "met1.min_area_um2":          "area",
    "via.size_um":                "len",
    "via.spacing_um":             "len",
    "via.met1_encl_um":           "len",
    "via.met1_end_encl_um":       "len",
    "met2.width_um":              "len",
    "met2.spacing_um":            "len",
    "met2.via_encl_um":           "len",
    "met2.via_end_encl_um":       "len",
    "met2.min_area_um2":          "area",
    "pair.unit_fingers":          "count",
    "pair.units":                 "count",
    "pufcc.switch_fingers":       "count",
    "pufcc.switch_width_um":      "len",
    "pufsa.precharge_fingers":    "count",
    "pufsa.precharge_width_um":   "len",
    "pufsa.tail_fingers":         "count",
    "pufsa.tail_width_um":        "len",
    "slice.outputs":              "count",
    "slice.line_width_um":        "len",
    "slice.line_pitch_sites":     "count",
    "implants.diff_encl_um":      "len",
    "implants.width_um":          "len",
    "wells.pdiff_encl_um":        "len",
    "wells.ntap_encl_um":         "len",
    "wells.ndiff_spacing_um":     "len",
    "wells.width_um":             "len",
    "tap.distance_um":            "len",
}

LIMITS_UM = {
    "device.width_um":            MIN_WIDTH_UM,
    "device.length_um":           MIN_LENGTH_UM,
    "drive.input_nfet_width_um":  MIN_WIDTH_UM,
    "drive.input_pfet_width_um":  MIN_WIDTH_UM,
    "drive.output_nfet_width_um": MIN_WIDTH_UM,
    "drive.output_pfet_width_um": MIN_WIDTH_UM,
    "drive.tie_width_um":         MIN_WIDTH_UM,
    "pufcc.switch_width_um":      MIN_WIDTH_UM,
    "pufsa.precharge_width_um":   MIN_WIDTH_UM,
    "pufsa.tail_width_um":        MIN_WIDTH_UM,
}

# ---- Checked template --------------------------------------------------------


class TemplateError(ValueError):
    """A template entry that cannot be used. The message starts with the key."""


class Template:
    """Checked values, in um (`um`) or in integer nm for laygo2 (`nm`)."""

    def __init__(self, values):
        self._values = values

    def um(self, key):
        return self._get(key, ("len", "sites", "area"))

    def nm(self, key):
        return round(self._get(key, ("len", "sites")) * 1000)

    def count(self, key):
        return self._get(key, ("count",))

    def name(self, key):
        return self._get(key, ("name",))

    def _get(self, key, kinds):
        if key not in self._values:
            raise TemplateError(f"{key}: not a key of the template")
        if SCHEMA[key] not in kinds:
            raise TemplateError(f"{key}: is a {SCHEMA[key]}, not one of {kinds}")
        return self._values[key]

# ---- Loading -----------------------------------------------------------------


def load(path=DEFAULT_PATH):
    path = Path(path)
    try:
        with path.open("rb") as f:
            raw = tomllib.load(f)
    except FileNotFoundError:
        raise TemplateError(f"template: no file {path}") from None
    except tomllib.TOMLDecodeError as e:
        raise TemplateError(f"template: {path} is not TOML: {e}") from None

    entries = _flatten(raw)
    for key in sorted(set(entries) - set(SCHEMA)):
        raise TemplateError(f"{key}: unknown key")
    values = {key: _value(key, entries.get(key)) for key in SCHEMA}

    _check_grid(values)
    _check_limits(values)
    _check_relations(values)
    return Template(values)


def _flatten(raw):
    entries = {}
    for section, table in raw.items():
        if not isinstance(table, dict):
            raise TemplateError(f"{section}: a section must be a table")
        for name, entry in table.items():
            entries[f"{section}.{name}"] = entry
    return entries


def _value(key, entry):
    # entry form
    if entry is None:
        raise TemplateError(f"{key}: missing")
    if not isinstance(entry, dict) or set(entry) != {"value", "why"}:
        raise TemplateError(f"{key}: must be {{ value = ..., why = \"...\" }}")
    if not isinstance(entry["why"], str) or not entry["why"].strip():
        raise TemplateError(f"{key}: the reason (why) is empty")

    # value by kind
    value, kind = entry["value"], SCHEMA[key]
    if kind == "name":
        if not isinstance(value, str) or not value:
            raise TemplateError(f"{key}: must be a non-empty string, not {value!r}")
        return value
    if kind == "count":
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise TemplateError(f"{key}: must be a whole number >= 0, not {value!r}")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TemplateError(f"{key}: must be a number, not {value!r}")
    if value <= 0:
        raise TemplateError(f"{key}: must be positive, not {value}")
    return float(value)

# ---- Checks ------------------------------------------------------------------


def _whole(value, step):
    """True if value is a whole number of step, within a thousandth of a step."""
    n = value / step
    return abs(n - round(n)) < 1e-3


def _check_grid(values):
    grid = values["grid.manufacturing_um"]
    for key, kind in SCHEMA.items():
        if kind in ("len", "sites") and not _whole(values[key], grid):
            raise TemplateError(f"{key}: {values[key]} um is off the {grid} um manufacturing grid")

    site = values["site.width_um"]
    for key, kind in SCHEMA.items():
        if kind == "sites" and not _whole(values[key], site):
            raise TemplateError(f"{key}: {values[key]} um is not a whole number of {site} um sites")


def _check_limits(values):
    for key, least in LIMITS_UM.items():
        if values[key] < least - 1e-9:
            raise TemplateError(f"{key}: {values[key]} um is below the kit's minimum of {least} um")


def _check_relations(values):
    """Relations that the reasons in the template claim."""
    v = values

    # site against the routing pitches
    if not _whole(v["site.height_um"] / v["grids.met1_pitch_um"], 1) or \
            round(v["site.height_um"] / v["grids.met1_pitch_um"]) != 8:
        raise TemplateError("site.height_um: must be 8 met1 pitches (grids.met1_pitch_um)")
    if abs(v["site.width_um"] - v["grids.met2_pitch_um"]) > 1e-9:
        raise TemplateError("site.width_um: must equal one met2 pitch (grids.met2_pitch_um)")

    # contacted finger pitch
    contacted = v["device.length_um"] + 2 * v["licon.gate_spacing_um"] + v["licon.size_um"]
    if v["finger.pitch_um"] < contacted - 1e-9:
        raise TemplateError(f"finger.pitch_um: {v['finger.pitch_um']} um is below the contacted pitch "
                            f"of {contacted:.3f} um")
    if abs(v["finger.pitch_um"] - v["placement.column_um"]) > 1e-9:
        raise TemplateError("finger.pitch_um: must equal placement.column_um (one finger per column)")

    # ABBA pair units (design review DR10)
    if v["pair.unit_fingers"] < 2 or v["pair.unit_fingers"] % 2:
        raise TemplateError("pair.unit_fingers: must be even and at least 2, so that a unit is S-D-S")
    if v["pair.units"] < 2 or v["pair.units"] % 2:
        raise TemplateError("pair.units: must be even and at least 2, half of them on each side of the centre")

    # PUFSA_X1's one-kind groups, each side ending in supply columns
    for key in ("pufsa.precharge_fingers", "pufsa.tail_fingers"):
        if v[key] < 2 or v[key] % 2:
            raise TemplateError(f"{key}: must be even and at least 2, so that the group ends in supply columns")
