"""BTI model, process variation, stress map, corners, aged netlists and the Vth landing test."""
