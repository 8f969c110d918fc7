"""Benches and measurements of the Doowell laser-fault detector channel."""
