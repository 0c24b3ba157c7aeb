"""The five-stage ring oscillator."""
