"""Behavioural models of the camdelta loop."""
