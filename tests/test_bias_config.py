# Bias sign-off configuration
"""Holds the rows of signoff/bias.toml to the locked rows of the library's specification."""

import tomllib

from support import ROOT


def rows(path):
    return {row["name"]: row for row in tomllib.loads(path.read_text()).get("spec", [])}


def test_bias_rows_equal_the_locked_rows():
    locked = rows(ROOT / "signoff" / "rampart.limits.toml")
    own = rows(ROOT / "signoff" / "bias.toml")
    print(f"rows of signoff/bias.toml: {sorted(own)}")
    assert sorted(own) == ["bias_current", "loop_margin_empty", "loop_margin_full", "startup",
                           "vbp_headroom"]
    for name, row in own.items():
        for key in ("figure", "min", "max", "unit"):
            print(f"{name}.{key}: bias.toml {row.get(key)!r}, locked {locked[name].get(key)!r}")
            assert row.get(key) == locked[name].get(key), f"{name}.{key} differs from the lock"


def test_bias_corners_hold_the_library_supplies():
    corners = tomllib.loads((ROOT / "signoff" / "bias.toml").read_text())["corner"]
    print(f"{len(corners)} corners of signoff/bias.toml")
    assert {(corner["process"], corner["temp"]) for corner in corners} == {
        ("tt", 27), *((process, temp) for process in ("ss", "ff", "sf", "fs") for temp in (-40, 125))}
    for corner in corners:
        assert corner["vdd"] == (1.08 if corner["process"] == "ss" else 1.2), corner["name"]
