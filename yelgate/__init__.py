"""Yelgate measurement and model code."""
