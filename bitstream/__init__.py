"""Slice models and decoder."""
