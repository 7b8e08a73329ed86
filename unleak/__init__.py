"""unleak: radiation-tolerance and pin-access QA decks for standard-cell libraries (IHP SG13G2)."""
__version__ = "0.1.0"
