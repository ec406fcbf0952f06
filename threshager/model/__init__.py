"""The aging model, its build, its playback against direct runs and the aged corners written from it."""
