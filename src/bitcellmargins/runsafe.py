"""What keeps a run's results safe: atomic writes, the --out folder lock, the
tool check before any job, and the cache key of the simulation environment.

- ``atomic_write_text`` / ``atomic_csv`` / ``atomic_savefig``: write a temporary
  file beside the target, fsync it, rename it over the target; a full disk or a
  killed process leaves the old file whole (never a 0-byte results.csv).
- ``OutLock``: one run per --out folder (``fcntl.flock``: released by the kernel
  when the holder dies, so a killed run leaves no stale lock); a second run gets
  an error naming the holder's pid.
- ``preflight``: ngspice (and xschem when a schematic is netlisted) on PATH and
  runnable, the PDK's model library in place, before a single job starts.
- ``environment_digest``: hash of ``ngspice --version``, the run-time .spiceinit,
  the OSDI model binaries it loads and every model file the decks include
  (followed through ``.lib``/``.include``); part of every job's cache key, so
  a model or simulator update never serves stale rows.
"""
from __future__ import annotations

import errno
import fcntl
import functools
import hashlib
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path


class RunError(RuntimeError):
    """A run that cannot start or finish; the message names the file or option.
    ``code``: the exit status (2 = bad input/usage, 1 = the run failed)."""

    def __init__(self, msg, code=2):
        super().__init__(msg)
        self.code = code


class Interrupted(RuntimeError):
    """A simulation stopped from outside (signal, timeout, Ctrl-C): not a verdict
    of the simulator, so its rows are never cached and a rerun retries it."""


# ------------------------------------------------------------------ atomic writes
def _umask():
    m = os.umask(0)
    os.umask(m)
    return m


_UMASK = _umask()


def _atomic(path, write):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        # mkstemp makes 0600: give the file the mode a plain open() would (or the old file's)
        os.fchmod(fd, path.stat().st_mode & 0o777 if path.exists() else 0o666 & ~_UMASK)
        with os.fdopen(fd, "wb") as f:
            write(f)
            f.flush()
            os.fsync(f.fileno())
        os.replace(tmp, path)
    except BaseException as e:
        try:
            os.unlink(tmp)
        except OSError:
            pass
        if isinstance(e, OSError):
            raise disk_error(e, path) from None
        raise
    return path


def atomic_write_text(path, text):
    return _atomic(path, lambda f: f.write(text.encode()))


def atomic_write_bytes(path, data):
    return _atomic(path, lambda f: f.write(data))


def atomic_csv(df, path, **kw):
    kw.setdefault("index", False)
    return atomic_write_text(path, df.to_csv(**kw))


def atomic_savefig(fig, path, **kw):
    import io
    buf = io.BytesIO()
    fig.savefig(buf, format=Path(path).suffix.lstrip(".") or "png", **kw)
    return atomic_write_bytes(path, buf.getvalue())


def disk_error(e: OSError, path) -> RunError:
    what = {errno.ENOSPC: "no space left on the device", errno.EDQUOT: "disk quota exceeded",
            errno.EACCES: "permission denied", errno.EROFS: "read-only file system",
            errno.EPERM: "permission denied"}.get(e.errno, e.strerror or str(e))
    return RunError(f"{path}: cannot write ({what}); earlier results were left as they were", code=1)


# ------------------------------------------------------------------ --out lock
class OutLock:
    """Exclusive lock of an output folder for one run (``with OutLock(out):``)."""

    NAME = ".bitcellmargins.lock"

    def __init__(self, out):
        self.out = Path(out)
        self.fd = None

    def __enter__(self):
        try:
            self.out.mkdir(parents=True, exist_ok=True)
            if not os.access(self.out, os.W_OK | os.X_OK):
                raise PermissionError(errno.EACCES, "permission denied")
            path = self.out / self.NAME
            self.fd = os.open(path, os.O_RDWR | os.O_CREAT, 0o644)
        except FileExistsError:
            raise RunError(f"--out {self.out}: exists and is not a folder") from None
        except NotADirectoryError:
            raise RunError(f"--out {self.out}: a parent of it is a file, not a folder") from None
        except OSError as e:
            raise RunError(f"--out {self.out}: cannot write there ({e.strerror})") from None
        try:
            fcntl.flock(self.fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            holder = os.pread(self.fd, 64, 0).decode(errors="replace").strip() or "unknown"
            os.close(self.fd)
            self.fd = None
            raise RunError(f"--out {self.out}: another run (pid {holder}) is writing this folder; "
                           "wait for it to finish or choose another --out", code=1) from None
        os.ftruncate(self.fd, 0)
        os.pwrite(self.fd, f"{os.getpid()}\n".encode(), 0)
        return self

    def __exit__(self, *exc):
        if self.fd is not None:
            try:
                os.ftruncate(self.fd, 0)
            finally:
                fcntl.flock(self.fd, fcntl.LOCK_UN)
                os.close(self.fd)
                self.fd = None
        return False


# ------------------------------------------------------------------ tools
def _pdk_root():
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def kit_models():
    return _pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def preflight(need_xschem=False):
    """Check the simulator and the PDK before any job (RunError, exit 2)."""
    ng = shutil.which("ngspice")
    if ng is None:
        raise RunError("ngspice: not found on PATH (install ngspice >= 42 with OSDI, or add it to PATH)")
    try:
        r = subprocess.run([ng, "--version"], capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise RunError(f"ngspice: {ng} does not run ({e})") from None
    if r.returncode != 0 or "ngspice" not in r.stdout.lower():
        raise RunError(f"ngspice: {ng} --version failed (exit {r.returncode}): {(r.stderr or r.stdout).strip()[:200]}")
    kit = _pdk_root() / "ihp-sg13g2"
    if not kit.is_dir():
        raise RunError(f"PDK_ROOT: {kit} not found (set PDK_ROOT to the folder holding ihp-sg13g2)")
    for f in (kit_models() / "cornerMOSlv.lib", kit / "libs.tech/ngspice/.spiceinit"):
        if not f.is_file():
            raise RunError(f"PDK: {f} missing (incomplete IHP SG13G2 install)")
    if need_xschem and shutil.which("xschem") is None:
        raise RunError("xschem: not found on PATH (needed to netlist --schematic; or give --cell-netlist)")


# ------------------------------------------------------------------ environment digest
@functools.lru_cache(maxsize=None)
def ngspice_version():
    try:
        r = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=30)
        return r.stdout.strip()
    except (OSError, subprocess.TimeoutExpired):
        return "ngspice ?"


_INC = re.compile(r"^\s*\.(?:lib|include|inc)\s+['\"]?([^\s'\"]+)", re.I | re.M)
_OSDI = re.compile(r"^\s*osdi\s+['\"]?([^\s'\"]+)", re.I | re.M)


def _expand(p):
    root = str(_pdk_root())
    return p.replace("$PDK_ROOT", root).replace("${PDK_ROOT}", root).replace("$PDK", "ihp-sg13g2")


def included_files(text, base=None):
    """Model files a deck reads through .lib/.include, followed recursively
    (looked up beside the including file, then in the kit's model folder as
    ngspice's sourcepath does)."""
    dirs = [kit_models()]
    seen, out = set(), []

    def visit(txt, here):
        for name in _INC.findall(txt):
            name = _expand(name)
            cands = [Path(name)] if os.path.isabs(name) else [here / name] + [d / name for d in dirs]
            for c in cands:
                if c.is_file():
                    c = c.resolve()
                    if c not in seen:
                        seen.add(c)
                        out.append(c)
                        visit(c.read_text(errors="replace"), c.parent)
                    break
    visit(text, Path(base) if base else Path.cwd())
    return out


def _file_digest(p: Path) -> str:
    st = p.stat()
    return _file_digest_at(str(p), st.st_mtime_ns, st.st_size)


@functools.lru_cache(maxsize=256)
def _file_digest_at(path, mtime_ns, size):
    return hashlib.sha1(Path(path).read_bytes()).hexdigest()


@functools.lru_cache(maxsize=64)
def environment_digest(deck_text: str, spiceinit_text: str) -> str:
    h = hashlib.sha1()
    h.update(ngspice_version().encode())
    h.update(spiceinit_text.encode())
    for name in _OSDI.findall(spiceinit_text):
        p = Path(_expand(name))
        if p.is_file():
            h.update(_file_digest(p).encode())
    for p in included_files(deck_text):
        h.update(str(p).encode())
        h.update(_file_digest(p).encode())
    return h.hexdigest()[:10]


# ------------------------------------------------------------------ options
def positive_workers(text):
    """argparse type of --workers: an integer 1..1024."""
    import argparse
    try:
        n = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not an integer") from None
    if not 1 <= n <= 1024:
        raise argparse.ArgumentTypeError(f"{n}: the number of parallel ngspice processes must be 1..1024")
    return n


def check_scheduler(addr, timeout=5.0):
    """A Dask scheduler address: well formed (tcp://HOST:PORT) and answering."""
    import socket
    m = re.fullmatch(r"(?:tcp://)?([A-Za-z0-9_.\-]+|\[[0-9a-fA-F:]+\]):(\d{1,5})", addr or "")
    if not m or not 0 < int(m.group(2)) < 65536:
        raise RunError(f"--scheduler {addr!r}: not a Dask scheduler address (expected tcp://HOST:PORT)")
    try:
        import distributed  # noqa: F401
    except ImportError:
        raise RunError("--scheduler: the dask extra is not installed (pip install -e '.[dask]')") from None
    try:
        socket.create_connection((m.group(1).strip("[]"), int(m.group(2))), timeout=timeout).close()
    except OSError as e:
        raise RunError(f"--scheduler {addr}: no scheduler answers there ({e.strerror or e})", code=1) from None
