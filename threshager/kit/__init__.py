"""What is read from the kit and the specification: file locations, the model header, extracted netlists, cell functions."""
