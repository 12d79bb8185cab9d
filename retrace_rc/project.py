import os
import tomllib
from pathlib import Path


class ProjectError(Exception):
    pass


def root() -> Path:
    if "RETRACE_ROOT" in os.environ:
        path = Path(os.environ["RETRACE_ROOT"])
        if not (path / "spec" / "bounds.toml").is_file():
            raise ProjectError(f"RETRACE_ROOT={path} holds no spec/bounds.toml")
        return path
    for folder in [Path.cwd(), *Path.cwd().parents]:
        if (folder / "spec" / "bounds.toml").is_file():
            return folder
    raise ProjectError("no spec/bounds.toml in this folder or above; run from the project root")


def bounds() -> dict:
    path = root() / "spec" / "bounds.toml"
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def build_dir() -> Path:
    return root() / "build"
