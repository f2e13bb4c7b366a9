"""leeward-gm benches, measurements and model."""
