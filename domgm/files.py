# ----------------------------------------------------------------------------
# files.py  atomic writes and model digests
# ----------------------------------------------------------------------------
import hashlib
import os
import tempfile
from pathlib import Path


def write_atomically(path, text):
    """Write beside the target and rename, so a reader never sees half a file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def digests(root, relatives):
    """SHA-256 of each file below root; a missing one raises FileNotFoundError naming it."""
    result = {}
    for relative in relatives:
        path = Path(root) / relative
        if not path.is_file():
            raise FileNotFoundError(f"missing model file {path}")
        result[relative] = hashlib.sha256(path.read_bytes()).hexdigest()
    return result
