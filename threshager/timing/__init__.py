"""The delay calculator, path simulation and its gate, OpenSTA runs and ring oscillators."""
