"""Measurements that the camdelta benches leave to a script."""
