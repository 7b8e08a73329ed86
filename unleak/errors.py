"""Error kinds of the deck and the exit codes they lead to.

The unleak specification, section "Inputs": bad input gets a clear one-line error and a non-zero exit.
"""
from __future__ import annotations

EXIT_PASS = 0        # every rule asked ran and passed
EXIT_VIOLATIONS = 1  # at least one rule found violations, and no rule failed to run
EXIT_BAD_INPUT = 2   # a missing file, a rule file that cannot be used, a missing cell, a GDS holding none
                     # of the kit's device layers, an unknown rule id or a rule asked that is not built
EXIT_RULE_ERROR = 3  # a rule crashed or could not judge its input; the report says which


class InputError(ValueError):
    """Bad input: the message is one line and names the file, cell or layer."""
