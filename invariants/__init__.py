"""Implication discovery, z3 proofs and the choice of reinforced NAND2 gates."""


class ToolError(Exception):
    """Any input or result that stops the tool."""
