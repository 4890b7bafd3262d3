# ==============================================================================
# test_template.py
# Template loader and the errors that name the key
# ==============================================================================

import re

import pytest

from toss import template
from toss.template import TemplateError

TEXT = template.DEFAULT_PATH.read_text()


def edited(tmp_path, section, key, value=None, drop=False):
    """A copy of the template with one entry of [section] given a new value (TOML text) or dropped."""
    head = re.search(rf"^\[{re.escape(section)}\]\n", TEXT, re.M)
    assert head, section
    start = head.end()
    nxt = re.search(r"^\[", TEXT[start:], re.M)
    end = start + nxt.start() if nxt else len(TEXT)
    block = TEXT[start:end]

    # key and value padded to the columns
    line = re.search(rf"^{re.escape(key)} *= *\{{ *value *= *([^,]+),.*$\n", block, re.M)
    assert line, key
    if drop:
        new = block[:line.start()] + block[line.end():]
    else:
        new = block[:line.start(1)] + value + block[line.end(1):]

    path = tmp_path / "template.toml"
    path.write_text(TEXT[:start] + new + TEXT[end:])
    return path


def fails(path, key):
    with pytest.raises(TemplateError) as e:
        template.load(path)
    assert str(e.value).startswith(key + ":"), str(e.value)


def test_the_template_loads():
    t = template.load()
    assert t.nm("finger.pitch_um") == 460
    assert t.nm("device.width_um") == 420 and t.nm("device.length_um") == 150
    assert t.name("site.name") == "unithd"


def test_missing_key(tmp_path):
    fails(edited(tmp_path, "finger", "pitch_um", drop=True), "finger.pitch_um")


def test_wrong_type(tmp_path):
    fails(edited(tmp_path, "rails", "width_um", '"0.48"'), "rails.width_um")
    fails(edited(tmp_path, "finger", "tap_columns", "2.5"), "finger.tap_columns")
    fails(edited(tmp_path, "site", "name", "7"), "site.name")


def test_off_grid(tmp_path):
    fails(edited(tmp_path, "rails", "width_um", "0.482"), "rails.width_um")
    template.load(edited(tmp_path, "rails", "width_um", "0.485"))


def test_width_just_below_the_kit_minimum(tmp_path):
    fails(edited(tmp_path, "device", "width_um", "0.41"), "device.width_um")
    template.load(edited(tmp_path, "device", "width_um", "0.42"))


def test_length_just_below_the_kit_minimum(tmp_path):
    fails(edited(tmp_path, "device", "length_um", "0.14"), "device.length_um")


def test_width_that_is_not_whole_sites(tmp_path):
    fails(edited(tmp_path, "placement", "column_um", "0.69"), "placement.column_um")


def test_pitch_below_the_contacted_pitch(tmp_path):
    # L = 0.20 needs 0.20 + 2 x 0.055 + 0.17 = 0.48 um, more than the 0.46 um pitch
    fails(edited(tmp_path, "device", "length_um", "0.2"), "finger.pitch_um")
    template.load(edited(tmp_path, "device", "length_um", "0.18"))


def test_site_height_must_be_eight_met1_pitches(tmp_path):
    fails(edited(tmp_path, "site", "height_um", "2.38"), "site.height_um")


def test_unknown_key_and_empty_reason(tmp_path):
    path = tmp_path / "template.toml"
    path.write_text(TEXT + '\n[extra]\nwidth_um = { value = 1.0, why = "x" }\n')
    fails(path, "extra.width_um")
    path.write_text(TEXT.replace('why = "diff to tap and diff to diff spacing (difftap.3)"', 'why = " "'))
    fails(path, "diff.tap_spacing_um")


def test_garbled_or_missing_file(tmp_path):
    path = tmp_path / "template.toml"
    path.write_text("[site\nwidth_um = ")
    fails(path, "template")
    fails(tmp_path / "none.toml", "template")


def test_a_lookup_of_an_unknown_key_names_it():
    with pytest.raises(TemplateError, match="^finger.nothing_um:"):
        template.load().nm("finger.nothing_um")


def test_pair_units_of_an_odd_number_of_fingers(tmp_path):
    fails(edited(tmp_path, "pair", "unit_fingers", "3"), "pair.unit_fingers")
    fails(edited(tmp_path, "pair", "unit_fingers", "1"), "pair.unit_fingers")
    template.load(edited(tmp_path, "pair", "unit_fingers", "4"))


def test_pair_units_that_do_not_split_about_the_centre(tmp_path):
    fails(edited(tmp_path, "pair", "units", "3"), "pair.units")
    fails(edited(tmp_path, "pair", "units", "1"), "pair.units")
    template.load(edited(tmp_path, "pair", "units", "4"))


@pytest.mark.parametrize("key", ["precharge_fingers", "tail_fingers"])
def test_pufsa_groups_of_an_odd_or_too_small_count(tmp_path, key):
    fails(edited(tmp_path, "pufsa", key, "3"), f"pufsa.{key}")
    fails(edited(tmp_path, "pufsa", key, "0"), f"pufsa.{key}")
    template.load(edited(tmp_path, "pufsa", key, "4"))


@pytest.mark.parametrize("key", ["precharge_width_um", "tail_width_um"])
def test_pufsa_widths_just_below_the_kit_minimum(tmp_path, key):
    fails(edited(tmp_path, "pufsa", key, "0.41"), f"pufsa.{key}")
    template.load(edited(tmp_path, "pufsa", key, "0.42"))
