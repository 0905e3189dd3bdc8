"""Writes that readers and a second writer never see half done."""

import os
import tempfile
from pathlib import Path


def replace(path, write):
    """Calls write(temporary path) in the folder of path, then renames the result onto path."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    os.close(handle)
    try:
        write(temporary)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise
    return path


def write_text(path, text: str):
    return replace(path, lambda temporary: Path(temporary).write_text(text))
