# ============================================================================
# figlio/__init__.py   Figlio LDO and pad clamp generator
# ============================================================================


class FiglioError(Exception):
    """A fault in the input that stops the tool with one line."""
