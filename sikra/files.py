"""Output files written as a set: each one aside in its own folder first, then all moved in place."""

import errno
import os
import shutil
from pathlib import Path

from . import SikraError

REASONS = {
    errno.EACCES: "permission denied",
    errno.EPERM: "permission denied",
    errno.EROFS: "read-only file system",
    errno.ENOENT: "no such folder",
    errno.ENOTDIR: "a file stands where a folder should be",
    errno.EEXIST: "a file stands where a folder should be",
    errno.EISDIR: "a folder stands where the file should be",
    errno.ENOSPC: "disk full",
    errno.EDQUOT: "disk quota exceeded",
    errno.ENAMETOOLONG: "name too long",
}
ATTEMPTS = 100


def reason(error):
    """A short reason for a failed write."""
    if isinstance(error, OSError):
        if error.errno in REASONS:
            return REASONS[error.errno]
        if error.strerror:
            return error.strerror
    return str(error) or type(error).__name__


def make_folder(folder):
    """Makes a folder and any missing parents; returns the folders made, outermost first."""
    folder = Path(folder)
    missing = []
    probe = folder
    while not probe.is_dir():
        if os.path.lexists(probe):
            where = "a file stands there" if probe == folder else f"{probe} is a file, where a folder should be"
            raise SikraError(f"cannot make folder {folder}: {where}")
        missing.append(probe)
        if probe.parent == probe:
            break
        probe = probe.parent
    made = []
    try:
        for path in reversed(missing):
            try:
                path.mkdir()
            except FileExistsError:
                if path.is_dir():
                    continue
                raise
            made.append(path)
    except OSError as error:
        remove_folders(made)
        raise SikraError(f"cannot make folder {folder}: {reason(error)}") from error
    return made


def remove_folders(made):
    for path in reversed(made):
        try:
            path.rmdir()
        except OSError:
            pass


def discard(paths):
    for path in paths:
        try:
            os.unlink(path)
        except FileNotFoundError:
            pass


def free_name(path, tag, create):
    """Calls create(candidate) on hidden names beside path until one is free; returns that name.

    The name ends in the file's own name, so a writer that picks its format by suffix still sees it.
    """
    for attempt in range(ATTEMPTS):
        candidate = path.with_name(f".sikra-{os.getpid()}-{attempt}{tag}.{path.name}")
        try:
            create(candidate)
        except FileExistsError:
            continue
        return candidate
    raise SikraError(f"cannot write {path}: the {ATTEMPTS} names tried for a file beside it are all taken")


def reserve(candidate):
    os.close(os.open(candidate, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666))


def write_aside(path, content):
    """Writes the content beside path under a hidden name and returns that name."""
    try:
        aside = free_name(path, "", reserve)
    except OSError as error:
        raise SikraError(f"cannot write {path}: {reason(error)}") from error
    try:
        if callable(content):
            content(aside)
            with open(aside, "rb") as handle:
                if os.fstat(handle.fileno()).st_size == 0:
                    raise SikraError(f"cannot write {path}: its writer left the file empty")
                os.fsync(handle.fileno())
        else:
            data = content.encode() if isinstance(content, str) else bytes(content)
            with open(aside, "wb") as handle:
                handle.write(data)
                handle.flush()
                os.fsync(handle.fileno())
    except SikraError:
        discard([aside])
        raise
    except (OSError, RuntimeError) as error:
        # klayout reports a failed write as a RuntimeError
        discard([aside])
        raise SikraError(f"cannot write {path}: {reason(error)}") from error
    except BaseException:
        discard([aside])
        raise
    return aside


def kept(path):
    """A hard link to the old file beside it, or a copy where the file system has no links."""
    def link(candidate):
        try:
            os.link(path, candidate, follow_symlinks=False)
        except FileExistsError:
            raise
        except OSError:
            shutil.copy2(path, candidate, follow_symlinks=False)

    try:
        return free_name(path, "-old", link)
    except OSError as error:
        raise SikraError(f"cannot keep the old {path} while it is replaced: {reason(error)}") from error


def put_back(moved, old):
    """Undoes the moves that were made; returns the paths that could not be restored."""
    lost = []
    for path in reversed(moved):
        try:
            if path in old:
                os.replace(old.pop(path), path)
            else:
                os.unlink(path)
        except OSError as error:
            lost.append(f"{path} ({reason(error)})")
    return lost


def write_together(files):
    """Writes a set of files whole or not at all, and returns their paths.

    files maps each final path to its text (str or bytes) or to a callable that writes the file at the
    path it is given. Every file is written aside in its own folder, and only when all are written are
    they moved in place by renames. Missing folders are made. On any failure the files written aside and
    the folders made are removed, every old file stays as it was, and SikraError names the path and the
    reason.
    """
    targets = [(Path(path), content) for path, content in files.items()]
    seen = set()
    for path, _ in targets:
        key = os.path.abspath(path)
        if key in seen:
            raise SikraError(f"{path} is named twice in one set of files")
        seen.add(key)

    made, aside, old, moved = [], {}, {}, []
    try:
        for path, content in targets:
            made.extend(make_folder(path.parent))
            if path.is_dir():
                raise SikraError(f"cannot write {path}: a folder stands where the file should be")
            aside[path] = write_aside(path, content)

        for path, _ in targets:
            if os.path.lexists(path):
                old[path] = kept(path)

        for path, _ in targets:
            try:
                os.replace(aside[path], path)
            except OSError as error:
                raise SikraError(f"cannot move the new {path} in place: {reason(error)}") from error
            del aside[path]
            moved.append(path)
    except BaseException as failure:
        lost = put_back(moved, old)
        discard(aside.values())
        discard(old.values())
        remove_folders(made)
        if lost and isinstance(failure, SikraError):
            raise SikraError(f"{failure}; the old files {', '.join(lost)} could not be put back") from failure
        raise

    discard(old.values())
    return [path for path, _ in targets]
