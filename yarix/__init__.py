"""Yarix measurements."""
