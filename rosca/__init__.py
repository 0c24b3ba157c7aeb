"""SKY130 analog layout drawn with klayout.db."""

__version__ = "0.1.0.dev0"
