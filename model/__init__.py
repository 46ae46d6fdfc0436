"""Sampled z-domain model of the nyarotaryclock loop."""
