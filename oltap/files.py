import json
import tomllib
from pathlib import Path


def read_toml_text(path, what, error_class):
    """A TOML file's tables; bytes that are not UTF-8 and TOML that does not parse raise, naming the line."""
    path = Path(path)
    data = path.read_bytes()
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise error_class(f"{what} {path} line {line}: the byte {data[error.start]:#04x} is not UTF-8 text") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise error_class(f"{what} {path} cannot be read: {error}") from None


def read_json_record(path, what, writer, error_class):
    """A JSON record that writer makes; a missing or unreadable one raises in one line."""
    path = Path(path)
    if not path.is_file():
        raise error_class(f"{what} missing: {path} ({writer} writes it)")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise error_class(f"{what} {path} cannot be read: {error}") from None


def build_folder_problem(path, option="--build"):
    """Why a folder cannot be made at path (a file in its place or above it), or None."""
    path = Path(path)
    for part in (path, *path.parents):
        if part.exists():
            if not part.is_dir():
                return f"{option} {path}: {part} is a file, not a folder"
            return None
    return None


class NewFolders:
    """Makes a folder and its missing parents; on an error inside the block, removes those it made that are empty.

    Where the folder itself is new, every empty folder made below it during the block goes too."""

    def __init__(self, path):
        self.path = Path(path)
        self.made = []

    def __enter__(self):
        for part in (self.path, *self.path.parents):
            if part.exists():
                break
            self.made.append(part)
        self.path.mkdir(parents=True, exist_ok=True)
        return self.path

    def __exit__(self, kind, error, trace):
        if kind is None:
            return False
        if self.made and self.path.is_dir():
            below = sorted((p for p in self.path.rglob("*") if p.is_dir()), key=lambda p: len(p.parts), reverse=True)
            for folder in below:
                if not any(folder.iterdir()):
                    folder.rmdir()
        for folder in self.made:
            if folder.is_dir() and not any(folder.iterdir()):
                folder.rmdir()
        return False
