"""A package planted for tests/test_layout.py: two modules in a circle and one that imports a later stage."""
