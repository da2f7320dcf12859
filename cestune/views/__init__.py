"""Views of the block written from the build: the profile table."""
