"""ngspice runs: decks from templates, the run cache, transients and their measures."""
