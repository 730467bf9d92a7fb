"""akaspike measurements, tuning search and model."""
