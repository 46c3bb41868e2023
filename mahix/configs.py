# ==============================================================================
# configs.py  sign-off configuration files
# ==============================================================================

import tomllib


def load_toml(path, error=ValueError):
    """A TOML file as a dict. A missing or garbled file raises the caller's error."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as failure:
        raise error(f"{path}: {failure}") from None
