import pytest

from leeward import margins
from leeward.bench import BenchError

LOG = """Circuit: gm_cell
code 0: hd3 -49.1 dBc
gm_p_us = 22.584
gm_n_us = -21.371
margin_mv = 113.74
"""


def test_figures_keep_names_signs_and_order():
    assert margins.figures(LOG) == [("gm_p_us", 22.584), ("gm_n_us", -21.371), ("margin_mv", 113.74)]


@pytest.mark.parametrize("text, message", [
    ("", "no figure"),
    ("code 0: hd3 -49.1 dBc\nonly 3 of 4 values read were numbers\n", "no figure"),
    (LOG + "mirror_margin_mv = 1e3x\n", "not a number"),
    (LOG + "hd3_dbc = nan\n", "not a finite number"),
    (LOG.replace("113.74", "inf"), "not a finite number"),
])
def test_missing_garbled_or_non_finite_figures_fail(text, message):
    with pytest.raises(BenchError, match=message):
        margins.figures(text)


def test_deck_takes_the_schematics_after_the_header(tmp_path):
    paths = [tmp_path / "eltp.spice", tmp_path / "cmfb.spice"]
    deck = margins.compose("gm_cell.sp", tmp_path / "header.spice", paths)
    lines = deck.splitlines()
    assert lines[0].startswith("gm_cell:")
    assert lines[1:4] == [".include %s" % (tmp_path / "header.spice")] + [".include %s" % path for path in paths]
    assert "xeltp inp inn outp outn" in deck
    assert ".include supply_fixture.inc" not in deck
