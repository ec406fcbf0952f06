"""A later stage of the planted package."""
