import os
import shutil
import tempfile
from pathlib import Path


class OutputError(OSError):
    pass


def output_folder(path):
    """A folder to write into, refused before any work where it cannot be one."""
    path = Path(path)
    if path.exists() and not path.is_dir():
        raise OutputError(f"{path} is a file, and the output must be a folder")
    existing = next(parent for parent in (path, *path.parents) if parent.exists())
    if not existing.is_dir() or not os.access(existing, os.W_OK | os.X_OK):
        raise OutputError(f"{path} cannot be written, because {existing} is not a writable folder")
    return path


def output_file(path):
    """A file to write, refused before any work where it cannot be one."""
    path = Path(path)
    if path.is_dir():
        raise OutputError(f"{path} is a folder; name the file to write, such as {path / 'margins.rst'}")
    if not path.parent.is_dir():
        raise OutputError(f"{path} cannot be written, because its folder {path.parent} does not exist")
    if not os.access(path.parent, os.W_OK | os.X_OK):
        raise OutputError(f"{path} cannot be written, because its folder {path.parent} is not writable")
    return path


def write_all(root, texts):
    """Write every text below root, or none of them.

    The files go to a temporary folder beside their place first. A new root is that folder renamed;
    in an existing root each file replaces the old one only after all have been written."""
    root = output_folder(root)
    names = [Path(name) for name in texts]
    for name in names:
        if name.is_absolute() or ".." in name.parts:
            raise OutputError(f"{name} is not a path below the output folder")
    fresh = not root.exists()
    home = root.parent if fresh else root
    home.mkdir(parents=True, exist_ok=True)
    stage = Path(tempfile.mkdtemp(prefix=".lavgyro-", dir=home))
    try:
        for name, text in zip(names, texts.values()):
            (stage / name).parent.mkdir(parents=True, exist_ok=True)
            (stage / name).write_text(text)
        if fresh:
            stage.rename(root)
        else:
            for name in names:
                (root / name).parent.mkdir(parents=True, exist_ok=True)
                os.replace(stage / name, root / name)
    finally:
        shutil.rmtree(stage, ignore_errors=True)
    return [root / name for name in names]
