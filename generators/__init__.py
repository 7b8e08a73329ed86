"""Cell layout generators of the unleak 3.3 V thick-oxide row (gdsfactory, the project's own code)."""
