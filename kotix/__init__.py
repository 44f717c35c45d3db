"""Kotix measurement code and behavioural model."""
