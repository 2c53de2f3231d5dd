"""Kiskadee-hold retention and margin model."""
