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


def read_text(path, what: str, error=ValueError, where=None) -> str:
    """Text of a UTF-8 file, or one line of the given error class naming the file and the fault."""
    where = where or path
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise error(f"{where}: {what} not found") from None
    except UnicodeDecodeError:
        raise error(f"{where}: {what} is not UTF-8 text") from None
    except OSError as err:
        raise error(f"{where}: {what} cannot be read ({err.strerror})") from None
