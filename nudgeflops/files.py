"""Files that several workers share: written whole or not at all.

Parallel jobs each write under their own run folder. What they share (timing tables, caches, a
generated .mag that others read) is written atomically: a temporary file in the same folder,
then a rename, so a reader sees the old file or the new one and never half of one. A
read-modify-write of a shared table also holds an exclusive lock on a file beside it, so that
two workers adding a row at once both keep theirs.
"""
from __future__ import annotations

import contextlib
import fcntl
import json
import os
import tempfile
from pathlib import Path


def write_atomic(path: Path, data: str | bytes) -> Path:
    """Write ``data`` to ``path`` through a temporary file in the same folder and a rename."""
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(fd, "wb") as f:
            f.write(data.encode() if isinstance(data, str) else data)
        os.replace(tmp, path)
    except BaseException:
        with contextlib.suppress(FileNotFoundError):
            os.unlink(tmp)
        raise
    return path


def write_if_changed(path: Path, text: str) -> bool:
    """Atomic write, skipped when the file already holds ``text`` (mtimes stay for make, and
    a file that other jobs read is not rewritten under them)."""
    if path.is_file() and path.read_text() == text:
        return False
    write_atomic(path, text)
    return True


@contextlib.contextmanager
def locked(path: Path):
    """An exclusive lock on ``path``.lock for the duration (every process on the machine)."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path.with_name(path.name + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def update_json(path: Path, changes: dict) -> dict:
    """Merge ``changes`` into the JSON object in ``path`` under its lock, written atomically."""
    with locked(path):
        data = json.loads(path.read_text()) if path.is_file() else {}
        data.update(changes)
        write_atomic(path, json.dumps(data, indent=1, sort_keys=True))
    return data
