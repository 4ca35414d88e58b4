"""Stimulus and figure code for the Anicol benches."""
