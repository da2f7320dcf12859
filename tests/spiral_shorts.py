import gdstk

from cestune import layers


def bridge_turns(spiral, inner_turn=0):
    """Short turn inner_turn of a drawn spiral to the next one with a TopMetal2 bridge on the right side."""
    if not 0 <= inner_turn < spiral.turns - 1:
        raise ValueError(f"a {spiral.turns}-turn spiral has no turns {inner_turn} and {inner_turn + 1} to bridge")
    outer_edge = spiral.turn_apothems[inner_turn][1]
    next_inner = spiral.turn_apothems[inner_turn + 1][0]
    half = spiral.w / 2
    spiral.cell.add(gdstk.rectangle((outer_edge - half, -half), (next_inner + half, half),
                                    layer=layers.TOPMETAL2[0], datatype=layers.TOPMETAL2[1]))
