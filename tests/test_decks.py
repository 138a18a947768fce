from pathlib import Path

from giabandpassfir.decks import absolute_include


def test_relative_include_is_resolved_against_the_deck():
    line = absolute_include(".include ../cells/resonator.spice", "/work/project/benches")
    assert line == '.include "/work/project/cells/resonator.spice"'


def test_quoted_relative_include_is_resolved():
    line = absolute_include('.INCLUDE "fixtures/sources.cir"', "/work/project/benches")
    assert line == '.include "/work/project/benches/fixtures/sources.cir"'


def test_absolute_and_variable_includes_are_kept():
    for line in ('.include "/opt/kit/models.spice"', ".include $PDK_ROOT/x.spice"):
        assert absolute_include(line, "/work/project/benches") == line


def test_other_lines_are_kept():
    for line in ("Vdd vdd 0 {vdd}", ".include", ".lib x tt", "* .include ../x"):
        assert absolute_include(line, Path("/work/project/benches")) == line
