"""The first stage of the planted package."""
