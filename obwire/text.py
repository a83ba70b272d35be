import os
from pathlib import Path
from string import Template

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"     # a decimal or exponent number in a report


class TclTemplate(Template):
    delimiter = "@"          # Tcl already owns $


def replace_text(path: Path, text: str) -> Path:
    """Write a file that appears whole or not at all, so an interrupted or failed run never leaves half of one."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    temporary.write_text(text)
    os.replace(temporary, path)
    return path
