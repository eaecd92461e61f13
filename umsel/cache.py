"""Result cache for ngspice runs, keyed on the deck and every file it reads."""

from __future__ import annotations

import hashlib
import json
import math
import os
import re
import shlex
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

PDK = "ihp-sg13g2"


class CacheError(RuntimeError):
    pass


# deck directives
_LIB = re.compile(r"^\.lib\b\s*(.*)$", re.IGNORECASE)
_ENDL = re.compile(r"^\.endl\b", re.IGNORECASE)
_INCLUDE = re.compile(r"^\.inc(?:lude)?\b\s*(.*)$", re.IGNORECASE)
_OSDI = re.compile(r"^(?:pre_)?osdi\b\s*(.*)$", re.IGNORECASE)
_SOURCEPATH = re.compile(r"^(?:setcs|set)\s+sourcepath\s*=\s*\((.*)\)\s*$", re.IGNORECASE)
_VARIABLE = re.compile(r"\$(?:\{(PDK_ROOT|PDK)\}|(PDK_ROOT|PDK)(?![A-Za-z0-9_]))")


@dataclass
class _Reference:
    name: str
    section: str | None
    line: int


@dataclass
class _Block:
    references: list[_Reference] = field(default_factory=list)


@dataclass
class _Parsed:
    top: _Block
    sections: dict[str, _Block]
    sourcepath: list[tuple[int, list[str]]]


@dataclass
class _Entry:
    digest: str
    parsed: _Parsed | None = None


# file hashes, memoised by (path, mtime, size)
_memo: dict[tuple[str, int, int], _Entry] = {}

# A file modified within this window is hashed again on every call. Two writes
# inside one filesystem clock tick keep the same mtime, so a fresh entry could
# otherwise go stale without its memo key changing.
_RACY_NS = 2_000_000_000


def _split(text: str, where: str) -> list[str]:
    try:
        return shlex.split(text, comments=False, posix=True)
    except ValueError as exc:
        raise CacheError(f"{where}: cannot split '{text}': {exc}") from None


def _parse(text: str, origin: Path) -> _Parsed:
    top = _Block()
    sections: dict[str, _Block] = {}
    sourcepath: list[tuple[int, list[str]]] = []
    current = top

    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        where = f"{origin}:{number}"

        if match := _LIB.match(line):
            words = _split(match.group(1), where)
            if len(words) == 1:
                current = sections.setdefault(words[0].lower(), _Block())
            elif len(words) >= 2:
                current.references.append(_Reference(words[0], words[1].lower(), number))
            else:
                raise CacheError(f"{where}: .lib without a file or section")
        elif _ENDL.match(line):
            current = top
        elif match := _INCLUDE.match(line):
            words = _split(match.group(1), where)
            if not words:
                raise CacheError(f"{where}: .include without a file")
            current.references.append(_Reference(words[0], None, number))
        elif match := _OSDI.match(line):
            for word in _split(match.group(1), where):
                current.references.append(_Reference(word, None, number))
        elif match := _SOURCEPATH.match(line):
            sourcepath.append((number, _split(match.group(1), where)))

    return _Parsed(top, sections, sourcepath)


def _entry(path: Path) -> _Entry:
    try:
        status = path.stat()
    except OSError as exc:
        raise CacheError(f"cannot read {path}: {exc}") from None
    memo_key = (str(path), status.st_mtime_ns, status.st_size)
    if (entry := _memo.get(memo_key)) is not None:
        return entry

    try:
        data = path.read_bytes()
    except OSError as exc:
        raise CacheError(f"cannot read {path}: {exc}") from None
    entry = _Entry(hashlib.sha256(data).hexdigest())

    # binary model plug-ins are hashed, never parsed
    if path.suffix.lower() != ".osdi":
        entry.parsed = _parse(data.decode("latin-1"), path)
    if time.time_ns() - status.st_mtime_ns > _RACY_NS:
        _memo[memo_key] = entry
    return entry


def _expand(name: str, where: str) -> str:
    def replace(match: re.Match) -> str:
        variable = match.group(1) or match.group(2)
        if variable == "PDK":
            return PDK
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise CacheError(f"{where}: '{name}' uses $PDK_ROOT, which is not set")
        return root

    return _VARIABLE.sub(replace, name)


class _Walk:
    def __init__(self, deck_dir: Path):
        self.deck_dir = Path(os.path.abspath(deck_dir))
        self.sourcepath: list[Path] = []
        self.reached: dict[Path, str] = {}
        self.visited: set[tuple[Path, str | None]] = set()

    def resolve(self, name: str, including: Path, where: str) -> Path:
        expanded = _expand(name, where)
        candidate = Path(expanded)
        if candidate.is_absolute():
            places = [candidate]
        else:
            folders = [including.parent, *self.sourcepath, self.deck_dir]
            places = [folder / candidate for folder in folders]
        for place in places:
            if place.is_file():
                return Path(os.path.normpath(place.absolute()))
        tried = ", ".join(str(place) for place in places)
        raise CacheError(f"{where}: cannot find '{name}' (looked in {tried})")

    def spiceinit(self, text: str) -> None:
        origin = self.deck_dir / ".spiceinit"
        parsed = _parse(text, origin)
        for number, words in parsed.sourcepath:
            folders: list[Path] = []
            for word in words:
                if word.lower() in ("$sourcepath", "${sourcepath}"):
                    folders.extend(self.sourcepath)
                else:
                    folder = self.deck_dir / _expand(word, f"{origin}:{number}")
                    folders.append(Path(os.path.normpath(folder)))
            self.sourcepath = folders
        self.follow(parsed.top, origin)

    def deck(self, text: str) -> None:
        origin = self.deck_dir / "<deck>"
        self.follow(_parse(text, origin).top, origin)

    def follow(self, block: _Block, origin: Path) -> None:
        for reference in block.references:
            where = f"{origin}:{reference.line}"
            path = self.resolve(reference.name, origin, where)
            self.visit(path, reference.section, where)

    def visit(self, path: Path, section: str | None, where: str) -> None:
        if (path, section) in self.visited:
            return
        self.visited.add((path, section))
        entry = _entry(path)
        self.reached.setdefault(path, entry.digest)

        parsed = entry.parsed
        if parsed is None:
            return
        if section is None:
            self.follow(parsed.top, path)
        elif section in parsed.sections:
            self.follow(parsed.sections[section], path)
        else:
            raise CacheError(f"{where}: {path} has no section '{section}'")


def reached_files(deck_text: str, spiceinit_text: str, deck_dir: Path) -> dict[Path, str]:
    """Absolute path and SHA-256 of every file that a deck in `deck_dir` reads through the `.lib`,
    `.include` and `osdi` lines of the .spiceinit and the deck, in the order reached."""
    walk = _Walk(deck_dir)
    walk.spiceinit(spiceinit_text)
    walk.deck(deck_text)
    return walk.reached


def _frame(digest, label: str, data: bytes) -> None:
    digest.update(label.encode() + b"\0" + str(len(data)).encode() + b"\0" + data)


@dataclass(frozen=True)
class Stored:
    values: dict[str, float]
    seconds: float


class Cache:
    def __init__(self, root: Path = Path("build/cache"), *, version: str | None = None):
        self.root = Path(root)
        self._version = version

    @property
    def version(self) -> str:
        if self._version is None:
            from umsel.spice import ngspice_version

            self._version = ngspice_version()
        return self._version

    def reached_files(self, deck_text: str, spiceinit_text: str, deck_dir: Path) -> dict[Path, str]:
        """Absolute path and SHA-256 of every file the deck reads, in the order reached."""
        return reached_files(deck_text, spiceinit_text, deck_dir)

    def key(self, deck_text: str, spiceinit_text: str, deck_dir: Path) -> str:
        reached = self.reached_files(deck_text, spiceinit_text, deck_dir)
        digest = hashlib.sha256()
        _frame(digest, "deck", deck_text.encode())
        _frame(digest, "spiceinit", spiceinit_text.encode())
        _frame(digest, "ngspice", self.version.encode())
        for path, file_digest in reached.items():
            _frame(digest, "path", str(path).encode())
            _frame(digest, "content", file_digest.encode())
        return digest.hexdigest()

    def path(self, key: str) -> Path:
        if not re.fullmatch(r"[0-9a-f]{64}", key):
            raise CacheError(f"not a cache key: '{key}'")
        return self.root / key[:2] / f"{key}.json"

    def get(self, key: str) -> Stored | None:
        """The stored values and the ngspice seconds of the run that made them.

        An entry written before the seconds were kept counts as a miss, so its deck runs again."""
        path = self.path(key)
        try:
            text = path.read_text()
        except FileNotFoundError:
            return None
        try:
            stored = json.loads(text)
            values = stored["values"]
            _check(values)
            if "seconds" not in stored:
                return None
            seconds = stored["seconds"]
            if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not seconds >= 0 \
                    or not math.isfinite(seconds):
                raise ValueError(f"seconds = {seconds!r} is not a run time")
        except (ValueError, KeyError, TypeError) as exc:
            raise CacheError(f"cache entry {path} is unreadable: {exc}") from None
        return Stored(values, float(seconds))

    def put(self, key: str, values: dict[str, float], seconds: float) -> None:
        path = self.path(key)
        _check(values)
        if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not seconds >= 0 \
                or not math.isfinite(seconds):
            raise ValueError(f"seconds = {seconds!r} is not a run time")
        path.parent.mkdir(parents=True, exist_ok=True)

        # write beside the entry, then rename, so readers never see half a file
        handle = tempfile.NamedTemporaryFile(
            "w", dir=path.parent, prefix=f".{key[:8]}.", suffix=".tmp", delete=False
        )
        try:
            with handle:
                json.dump({"values": values, "seconds": seconds}, handle, indent=1, sort_keys=True)
            os.replace(handle.name, path)
        except BaseException:
            Path(handle.name).unlink(missing_ok=True)
            raise


def _check(values: object) -> None:
    if not isinstance(values, dict):
        raise TypeError(f"values must be a dict, not {type(values).__name__}")
    for name, value in values.items():
        if not isinstance(name, str):
            raise TypeError(f"value name {name!r} is not a string")
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TypeError(f"{name} = {value!r} is not a number")
        if not math.isfinite(value):
            raise ValueError(f"{name} = {value} is not finite")
