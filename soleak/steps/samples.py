"""The samples step: the written cell libraries copied to lib/ and listed with the command and
commit that made them."""

import shutil
from pathlib import Path

from soleak.corners import load_corner
from soleak.records import StepError, commit, lib_path, omitted_path

SAMPLES = Path("lib")


def make_samples(corners, cells, folder=SAMPLES):
    """Copy each written cell library to FOLDER as CELL.CORNER.lib and list them, with the
    command and commit that made them, in FOLDER/README.md. A cell left out is listed so."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    made = commit()
    rows = []
    for corner_name in corners:
        corner = load_corner(corner_name)
        for cell in cells:
            path, omitted = lib_path(corner, cell), omitted_path(corner, cell)
            name = f"{cell}.{corner.name}.lib"
            if path.is_file():
                shutil.copyfile(path, folder / name)
                rows.append(f"| {name} | {path} |")
            elif omitted.is_file():
                (folder / name).unlink(missing_ok=True)
                rows.append(f"| {name} | not written: the cell is left out at {corner.name} |")
            else:
                raise StepError(f"{corner.name} {cell}: neither {path} nor {omitted}; run the build first")
    text = "\n".join([
        "# Committed samples of the written libraries",
        "",
        f"This file and the libraries it lists were written by `make samples` (`soleak samples`) from the build "
        f"of commit {made}. Sign-off's rebuilt check compares each with the library that CI builds.",
        "",
        "| file | copied from |",
        "|---|---|",
        *rows,
        "",
    ])
    (folder / "README.md").write_text(text)
    return folder / "README.md"
