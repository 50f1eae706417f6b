"""Models of the wakeclk macro."""
