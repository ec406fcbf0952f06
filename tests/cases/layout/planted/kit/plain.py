"""A first-stage module that imports only its own stage."""

from .beta import VALUE
