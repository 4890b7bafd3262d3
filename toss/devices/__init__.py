"""Placements of matched devices."""
