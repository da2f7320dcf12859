"""Layout of lna_input: kit PCells, the project's spiral, placement, routing and the guard ring."""
