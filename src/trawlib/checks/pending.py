from pathlib import Path


def pending_keys(path, error):
    """The keys of the pending list, one a row; `error` for a missing list or a row without a reason."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no pending list")
    keys = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise error(f"{path}:{number}: a row needs a key and a reason")
        keys.append(parts[0])
    return keys
