"""The routed block of the unleak library: `python -m block.run --run DIR` (see block/README.md)."""
