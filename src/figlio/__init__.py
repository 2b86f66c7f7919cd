# ============================================================================
# figlio/__init__.py   Figlio LDO and pad clamp generator
# ============================================================================


class FiglioError(Exception):
    """A fault in the input that stops the tool with one line."""


def read_toml(path, what):
    """A TOML input as a dict, or one line on why it can't be read."""
    import tomllib
    from pathlib import Path

    path = Path(path)
    if not path.is_file():
        raise FiglioError(f"{what} {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise FiglioError(f"{what} {path} is garbled: {error}") from None
