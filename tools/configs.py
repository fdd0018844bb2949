# ------------------------------------------------------------------------
# configs.py    corners and rows of a sign-off configuration
# ------------------------------------------------------------------------
import tomllib


class ConfigError(Exception):
    pass


def load(config, seen=None):
    """(corners, rows) of a configuration and of every file that it includes."""
    seen = set() if seen is None else seen
    if config in seen:
        return [], []
    seen.add(config)
    try:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConfigError(f"{config}: {error}")
    corners, rows = [], []
    includes = data.get("include", [])
    for path in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = load(path, seen)
        corners += more_corners
        rows += more_rows
    return corners + data.get("corner", []), rows + data.get("spec", [])


def limit_text(row):
    """A row's limits in words, "at least A, at most B", or "" for none."""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)
