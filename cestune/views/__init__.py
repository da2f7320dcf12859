"""Views of the block written from the build: the profile table, the bench record and the comparison with the model."""
