import pytest

from cestune.extract import spiral_reader, writer
from cestune.layout import spiral as layout_spiral
from spiral_shorts import bridge_turns

TANK = (10.0, 2.1, 150.0, 3)


def reading_of(bridge=None):
    spiral = layout_spiral.draw_spiral("spiral", *TANK)
    if bridge is not None:
        bridge_turns(spiral, bridge)
    return spiral_reader.read_spiral(spiral.cell, "spiral")


def test_inductor_line_from_a_drawn_spiral(capsys):
    line = writer.inductor_line("L1", ["e1", "gnd", "gnd"], reading_of())
    assert line == "XL1 e1 gnd gnd inductor2 w=10u s=2.1u d=150u nr_r=3"
    assert capsys.readouterr().err == ""


@pytest.mark.parametrize("bridge", [0, 1])
def test_bridged_spiral_is_written_with_its_separate_turns(bridge, capsys):
    line = writer.inductor_line("L1", ["e1", "gnd", "gnd"], reading_of(bridge))
    assert line.endswith(" nr_r=2")
    assert "spiral L1 is shorted" in capsys.readouterr().err
