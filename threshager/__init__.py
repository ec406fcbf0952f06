"""BTI-aged timing models of sky130 lpflow cells."""

__version__ = "0.1.0"
